.subckt meason_intamp vdd vss en inp inn out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb

* EN INVERTER
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum logic, no static current
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* BIAS CORE
* A beta multiplier in weak inversion, so the pair's gm follows ln(8)/Rb and not the process.
XMpc vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16  $ four 5 um fingers, the unit of every vbp copy, 0.17 uA
XMpa vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16  $ as Mpc
XMna vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ two 2 um fingers, the unit of every vbn copy
XMnb vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32  $ eight times Mna's width
XRb1 nr nr1 vss sky130_fd_pr__res_high_po w=0.35 l=58  $ eight strips of 58 um, about 0.5 MOhm
XRb2 nr1 nr2 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb3 nr2 nr3 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb4 nr3 nr4 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb5 nr4 nr5 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb6 nr5 nr6 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb7 nr6 nr7 vss sky130_fd_pr__res_high_po w=0.35 l=58
XRb8 nr7 vss vss sky130_fd_pr__res_high_po w=0.35 l=58

* START-UP
XMsu1 vdd enb su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ eight in series, so the pull-up wastes under 0.1 uA
XMsu2 su1 enb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu3 su2 enb su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu4 su3 enb su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu5 su4 enb su5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu6 su5 enb su6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu7 su6 enb su7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsu8 su7 enb nst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsd nst vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=2 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78  $ Mna's density at 0.4 of its width, so nst falls only once the core is near its current
XMse nst enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMs1 vbp nst vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ lvt and short, so the kick still flows at 1.62 V and 0 C

* DISABLE
* pg, ng and the replica gates float when the bias is off, so they are pulled to the rails to
* keep the output stage and the floating pair from conducting.
XMoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small switches, off in operation
XMoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMoffng ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMoffcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMoffcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* INPUT PAIR
XMtp tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=40 as=30.45 ad=29 ps=222.18 pd=211.6  $ forty fingers, ten times Mpc, 1.8 uA
XM1 da inn tp tp sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16  $ weak inversion, 80 um2 each for matching
XM2 ng inp tp tp sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* MIRROR
* Six units against five, because M4 also sinks the class-AB branch. That branch is a tenth of
* the tail and comes from the same PMOS fingers, so both ratios hold over corners, and a
* small branch keeps the offset from moving with the tail's drain voltage.
XM3_1 na da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98  $ one of eleven 0.7/12 units, strong inversion so the mirror adds less offset than the pair
XM3_2 na da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM3_3 na da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM3_4 na da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM3_5 na da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_1 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_2 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_3 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_4 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_5 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98
XM4_6 ns da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=12 nf=1 as=0.203 ad=0.203 ps=1.98 pd=1.98

* CASCODES
* Cc returns to ns, the cascode's source, so the output pole is not held back by the
* capacitance on ng and the output sees no right-half-plane zero.
XMcas ng vcas ns vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 nf=1 as=1.392 ad=1.392 ps=10.18 pd=10.18  $ cascodes at equal density, 1.2 to 1
XMcasa da vcas na vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMcas_src vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ a quarter of Mpc
XMcasb1 vcas vcas xc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ sets ns and na near 0.3 V, clear of the mirror's saturation voltage
XMcasb2 xc xc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CLASS-AB CONTROL
* Each replica stack sets the sum of two gate voltages, of Mn2 and Mcn or of Mp2 and Mcp, so
* the output idles at about 2.3 uA whatever the first stage does, and the floating pair lets
* pg and ng swing together for the packet's current.
XMab pg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16  $ four fingers, a tenth of the tail
XMcn pg vcn ng vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ the floating pair carries Mab's 0.18 uA
XMcp ng vcp pg vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMrn_src vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58  $ half of Mpc
XMrcn vcn vcn xn vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=1 nf=1 as=0.957 ad=0.957 ps=7.18 pd=7.18  $ Mcn over 1.2
XMrn2 xn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ Mn2 over 14
XMrp_snk vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ half of Mna
XMrcp vcp vcp xp vdd sky130_fd_pr__pfet_01v8_lvt w=2.35 l=1 nf=1 as=0.6815 ad=0.6815 ps=5.28 pd=5.28  $ Mcp over 4.3
XMrp2 xp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.75 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78  $ Mp2 over 15

* OUTPUT STAGE
XMn2 out ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ weak inversion at 2.3 uA for gm, L = 1 for gain
XMp2 out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58  $ four times the width of Mn2, which the PMOS needs for the same gm

* COMPENSATION
XCc ns out sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.24 pF, sets 5 MHz of crossover and an evaluate gain above 150

* TRIM
* Twenty fixed units into da centre the untrimmed offset over the corners, scaling with the LSB.
XUc1 vdd vbp da meason_intdac_unit
XUc2 vdd vbp da meason_intdac_unit
XUc3 vdd vbp da meason_intdac_unit
XUc4 vdd vbp da meason_intdac_unit
XUc5 vdd vbp da meason_intdac_unit
XUc6 vdd vbp da meason_intdac_unit
XUc7 vdd vbp da meason_intdac_unit
XUc8 vdd vbp da meason_intdac_unit
XUc9 vdd vbp da meason_intdac_unit
XUc10 vdd vbp da meason_intdac_unit
XUc11 vdd vbp da meason_intdac_unit
XUc12 vdd vbp da meason_intdac_unit
XUc13 vdd vbp da meason_intdac_unit
XUc14 vdd vbp da meason_intdac_unit
XUc15 vdd vbp da meason_intdac_unit
XUc16 vdd vbp da meason_intdac_unit
XUc17 vdd vbp da meason_intdac_unit
XUc18 vdd vbp da meason_intdac_unit
XUc19 vdd vbp da meason_intdac_unit
XUc20 vdd vbp da meason_intdac_unit
Xdac vdd vbp da ng t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_intdac
.ends
