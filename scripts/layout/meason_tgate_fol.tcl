# Sizes from spice/meason_tgate_fol.spice: NMOS w=36 nf=12, PMOS w=36 nf=12
source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] meason_tgate.tcl]
begin_cell meason_tgate_fol
label_ports [tgate 36 12 36 12]
finish_cell meason_tgate_fol
