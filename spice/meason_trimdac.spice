.param unit_length = 14.3  $ 0.174 mV a code at ss_cold, 0.197 mV at ff_hot

.subckt meason_trimdac_unit vdd vbp d
XM d vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l={unit_length} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ every unit and the half unit share one width
.ends

.subckt meason_trimdac vdd vbp da db t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb

* A set bit steers its current into da, the diode side of the mirror, which raises out.
* half steers the half unit into db, which lowers out by half an LSB.

* ARRAY MAP
* Two rows of 35 columns under gate lines on vbp. Digits are bit numbers, h is the half unit
* and d a dummy unit (drain and source on vdd). Row B is row A turned about the centre, so
* every bit but bit 0 has its centroid in column 17 between the rows.
*
*   column            1111111111222222222233333
*           01234567890123456789012345678901234
*   row A   d5453545254535451h0545354525453545d
*   row B   d545354525453545dh1545354525453545d
*
* The half unit's two devices share column 17 and are joined in series between the rows.
* Row B column 16 balances bit 0 in row A column 18 and is a dummy.

* BIT 5
XU5_1 vdd vbp u5 meason_trimdac_unit
XU5_2 vdd vbp u5 meason_trimdac_unit
XU5_3 vdd vbp u5 meason_trimdac_unit
XU5_4 vdd vbp u5 meason_trimdac_unit
XU5_5 vdd vbp u5 meason_trimdac_unit
XU5_6 vdd vbp u5 meason_trimdac_unit
XU5_7 vdd vbp u5 meason_trimdac_unit
XU5_8 vdd vbp u5 meason_trimdac_unit
XU5_9 vdd vbp u5 meason_trimdac_unit
XU5_10 vdd vbp u5 meason_trimdac_unit
XU5_11 vdd vbp u5 meason_trimdac_unit
XU5_12 vdd vbp u5 meason_trimdac_unit
XU5_13 vdd vbp u5 meason_trimdac_unit
XU5_14 vdd vbp u5 meason_trimdac_unit
XU5_15 vdd vbp u5 meason_trimdac_unit
XU5_16 vdd vbp u5 meason_trimdac_unit
XU5_17 vdd vbp u5 meason_trimdac_unit
XU5_18 vdd vbp u5 meason_trimdac_unit
XU5_19 vdd vbp u5 meason_trimdac_unit
XU5_20 vdd vbp u5 meason_trimdac_unit
XU5_21 vdd vbp u5 meason_trimdac_unit
XU5_22 vdd vbp u5 meason_trimdac_unit
XU5_23 vdd vbp u5 meason_trimdac_unit
XU5_24 vdd vbp u5 meason_trimdac_unit
XU5_25 vdd vbp u5 meason_trimdac_unit
XU5_26 vdd vbp u5 meason_trimdac_unit
XU5_27 vdd vbp u5 meason_trimdac_unit
XU5_28 vdd vbp u5 meason_trimdac_unit
XU5_29 vdd vbp u5 meason_trimdac_unit
XU5_30 vdd vbp u5 meason_trimdac_unit
XU5_31 vdd vbp u5 meason_trimdac_unit
XU5_32 vdd vbp u5 meason_trimdac_unit
XMa5 da tb5 u5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 32 units, wider to keep its drop small
XMb5 db t5 u5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* BIT 4
XU4_1 vdd vbp u4 meason_trimdac_unit
XU4_2 vdd vbp u4 meason_trimdac_unit
XU4_3 vdd vbp u4 meason_trimdac_unit
XU4_4 vdd vbp u4 meason_trimdac_unit
XU4_5 vdd vbp u4 meason_trimdac_unit
XU4_6 vdd vbp u4 meason_trimdac_unit
XU4_7 vdd vbp u4 meason_trimdac_unit
XU4_8 vdd vbp u4 meason_trimdac_unit
XU4_9 vdd vbp u4 meason_trimdac_unit
XU4_10 vdd vbp u4 meason_trimdac_unit
XU4_11 vdd vbp u4 meason_trimdac_unit
XU4_12 vdd vbp u4 meason_trimdac_unit
XU4_13 vdd vbp u4 meason_trimdac_unit
XU4_14 vdd vbp u4 meason_trimdac_unit
XU4_15 vdd vbp u4 meason_trimdac_unit
XU4_16 vdd vbp u4 meason_trimdac_unit
XMa4 da tb4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ at most 16 units, drop far below the units' headroom
XMb4 db t4 u4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 3
XU3_1 vdd vbp u3 meason_trimdac_unit
XU3_2 vdd vbp u3 meason_trimdac_unit
XU3_3 vdd vbp u3 meason_trimdac_unit
XU3_4 vdd vbp u3 meason_trimdac_unit
XU3_5 vdd vbp u3 meason_trimdac_unit
XU3_6 vdd vbp u3 meason_trimdac_unit
XU3_7 vdd vbp u3 meason_trimdac_unit
XU3_8 vdd vbp u3 meason_trimdac_unit
XMa3 da tb3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3 db t3 u3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 2
XU2_1 vdd vbp u2 meason_trimdac_unit
XU2_2 vdd vbp u2 meason_trimdac_unit
XU2_3 vdd vbp u2 meason_trimdac_unit
XU2_4 vdd vbp u2 meason_trimdac_unit
XMa2 da tb2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2 db t2 u2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 1
XU1_1 vdd vbp u1 meason_trimdac_unit
XU1_2 vdd vbp u1 meason_trimdac_unit
XMa1 da tb1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb1 db t1 u1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIT 0
XU0_1 vdd vbp u0 meason_trimdac_unit
XMa0 da tb0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb0 db t0 u0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HALF UNIT
XMh_1 hm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l={unit_length} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ two unit lengths in series, since L = 33.2 um has no model bin
XMh_2 uh vbp hm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l={unit_length} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMah da half uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as the bit switches
XMbh db halfb uh vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DUMMIES
* Row ends, then row B column 16.
XD1 vdd vbp vdd meason_trimdac_unit
XD2 vdd vbp vdd meason_trimdac_unit
XD3 vdd vbp vdd meason_trimdac_unit
XD4 vdd vbp vdd meason_trimdac_unit
XD5 vdd vbp vdd meason_trimdac_unit
.ends
