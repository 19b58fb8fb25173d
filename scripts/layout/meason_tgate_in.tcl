# Sizes from spice/meason_tgate_in.spice: NMOS w=24 nf=6, PMOS w=40 nf=8
source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] meason_tgate.tcl]
begin_cell meason_tgate_in
label_ports [tgate 24 6 40 8]
finish_cell meason_tgate_in
