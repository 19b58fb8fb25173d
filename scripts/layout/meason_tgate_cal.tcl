# Sizes from spice/meason_tgate_cal.spice: NMOS w=6 nf=2, PMOS w=8 nf=2
source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] meason_tgate.tcl]
begin_cell meason_tgate_cal
label_ports [tgate 6 2 8 2]
finish_cell meason_tgate_cal
