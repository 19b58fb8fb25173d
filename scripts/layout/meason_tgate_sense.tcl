# Sizes from spice/meason_tgate_sense.spice: NMOS w=12 nf=4, PMOS w=12 nf=4
source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] meason_tgate.tcl]
begin_cell meason_tgate_sense
label_ports [tgate 12 4 12 4]
finish_cell meason_tgate_sense
