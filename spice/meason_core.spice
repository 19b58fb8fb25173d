.subckt meason_core vdd vss vbp inp inn out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb

xop vdd vss vbp inp inn out da db meason_opamp
xdac vdd vbp da db t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_trimdac

.ends
