.subckt meason_intdac_unit vdd vbp d
XM d vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13.6 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ about 1.3 nA in weak inversion, for an LSB near 0.2 mV
.ends

.subckt meason_intdac vdd vbp da db t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb

* A set bit steers its units into da, the diode side of the mirror, which raises out.
* half steers the half unit into db, the pair's output side, which lowers out by half an LSB.

* BIT 5
XU5_1 vdd vbp u5 meason_intdac_unit
XU5_2 vdd vbp u5 meason_intdac_unit
XU5_3 vdd vbp u5 meason_intdac_unit
XU5_4 vdd vbp u5 meason_intdac_unit
XU5_5 vdd vbp u5 meason_intdac_unit
XU5_6 vdd vbp u5 meason_intdac_unit
XU5_7 vdd vbp u5 meason_intdac_unit
XU5_8 vdd vbp u5 meason_intdac_unit
XU5_9 vdd vbp u5 meason_intdac_unit
XU5_10 vdd vbp u5 meason_intdac_unit
XU5_11 vdd vbp u5 meason_intdac_unit
XU5_12 vdd vbp u5 meason_intdac_unit
XU5_13 vdd vbp u5 meason_intdac_unit
XU5_14 vdd vbp u5 meason_intdac_unit
XU5_15 vdd vbp u5 meason_intdac_unit
XU5_16 vdd vbp u5 meason_intdac_unit
XU5_17 vdd vbp u5 meason_intdac_unit
XU5_18 vdd vbp u5 meason_intdac_unit
XU5_19 vdd vbp u5 meason_intdac_unit
XU5_20 vdd vbp u5 meason_intdac_unit
XU5_21 vdd vbp u5 meason_intdac_unit
XU5_22 vdd vbp u5 meason_intdac_unit
XU5_23 vdd vbp u5 meason_intdac_unit
XU5_24 vdd vbp u5 meason_intdac_unit
XU5_25 vdd vbp u5 meason_intdac_unit
XU5_26 vdd vbp u5 meason_intdac_unit
XU5_27 vdd vbp u5 meason_intdac_unit
XU5_28 vdd vbp u5 meason_intdac_unit
XU5_29 vdd vbp u5 meason_intdac_unit
XU5_30 vdd vbp u5 meason_intdac_unit
XU5_31 vdd vbp u5 meason_intdac_unit
XU5_32 vdd vbp u5 meason_intdac_unit
XMa5 da tb5 u5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switches short, their drop is far below the units' headroom
XMb5 db t5 u5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 4
XU4_1 vdd vbp u4 meason_intdac_unit
XU4_2 vdd vbp u4 meason_intdac_unit
XU4_3 vdd vbp u4 meason_intdac_unit
XU4_4 vdd vbp u4 meason_intdac_unit
XU4_5 vdd vbp u4 meason_intdac_unit
XU4_6 vdd vbp u4 meason_intdac_unit
XU4_7 vdd vbp u4 meason_intdac_unit
XU4_8 vdd vbp u4 meason_intdac_unit
XU4_9 vdd vbp u4 meason_intdac_unit
XU4_10 vdd vbp u4 meason_intdac_unit
XU4_11 vdd vbp u4 meason_intdac_unit
XU4_12 vdd vbp u4 meason_intdac_unit
XU4_13 vdd vbp u4 meason_intdac_unit
XU4_14 vdd vbp u4 meason_intdac_unit
XU4_15 vdd vbp u4 meason_intdac_unit
XU4_16 vdd vbp u4 meason_intdac_unit
XMa4 da tb4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb4 db t4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 3
XU3_1 vdd vbp u3 meason_intdac_unit
XU3_2 vdd vbp u3 meason_intdac_unit
XU3_3 vdd vbp u3 meason_intdac_unit
XU3_4 vdd vbp u3 meason_intdac_unit
XU3_5 vdd vbp u3 meason_intdac_unit
XU3_6 vdd vbp u3 meason_intdac_unit
XU3_7 vdd vbp u3 meason_intdac_unit
XU3_8 vdd vbp u3 meason_intdac_unit
XMa3 da tb3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3 db t3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 2
XU2_1 vdd vbp u2 meason_intdac_unit
XU2_2 vdd vbp u2 meason_intdac_unit
XU2_3 vdd vbp u2 meason_intdac_unit
XU2_4 vdd vbp u2 meason_intdac_unit
XMa2 da tb2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2 db t2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 1
XU1_1 vdd vbp u1 meason_intdac_unit
XU1_2 vdd vbp u1 meason_intdac_unit
XMa1 da tb1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb1 db t1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 0
XU0_1 vdd vbp u0 meason_intdac_unit
XMa0 da tb0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb0 db t0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HALF UNIT
XMh_1 hm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13.6 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ two units in series for half the current
XMh_2 uh vbp hm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=13.6 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMah da half uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as the bit switches
XMbh db halfb uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
