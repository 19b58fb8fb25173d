.subckt meason_opamp vdd vss vbp inp inn out da db

* INPUT PAIR AND TAIL
* The pair's wells sit on the tail, so vdd reaches the pair only through M5. The pair's lower
* |Vgs| without body effect gives M5 about 0.23 V at ss, cold.
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=18 as=14.5 ad=13.05 ps=105.8 pd=95.22  $ 18 reference units, 68 uA
XM1 da inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=2.5 nf=40 as=152.25 ad=145 ps=1062.18 pd=1011.6  $ 25 um fingers, weak inversion, L for first-stage gain
XM2 db inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=2.5 nf=40 as=152.25 ad=145 ps=1062.18 pd=1011.6

* MIRROR LOAD
* The lvt stacks carry a fixed share of the pair current, set from g by the replica below, and
* M8 and M9 carry and mirror the rest. M8 is an nfet_01v8 like M6, so da follows db's level
* over corners and temperature and the pair's output conductance sees almost no difference
* between its drains. The share and M8's size were set on the offset bench at the corners.
* Three L = 8 devices in series per side, because nfet_01v8_lvt is binned only up to L = 8.
* The long stack keeps the load's gm and flicker noise low.
XM3_1 da g n3_1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM3_2 n3_1 g n3_2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM3_3 n3_2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_1 db g n4_1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_2 n4_1 g n4_2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_3 n4_2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM8 da da vss vss sky130_fd_pr__nfet_01v8 w=39 l=20 nf=2 as=5.655 ad=2.8275 ps=41.58 pd=20.79  $ longest bin, for flicker noise
XM9 db da vss vss sky130_fd_pr__nfet_01v8 w=39 l=20 nf=2 as=5.655 ad=2.8275 ps=41.58 pd=20.79

* STACK BIAS
* Three reference units through a replica of one pair half into two 10 um fingers of the stack, so the
* stacks take 2.5 times 11.3 uA. MPc holds MPg's drain near the tail, so that MPg and M5 see the
* same drain voltage and their ratio holds at 1.62 V, where M5 is near the edge of saturation.
XMPg tg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 as=2.32 ad=2.32 ps=18.28 pd=18.28
XMPc g inp tg tg sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=8 as=36.25 ad=29 ps=265.9 pd=212.32  $ the pair's finger, in its own well
XMg_1 g g ng_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 as=3.48 ad=3.48 ps=24.7 pd=24.7
XMg_2 ng_1 g ng_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 as=3.48 ad=3.48 ps=24.7 pd=24.7
XMg_3 ng_2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 as=3.48 ad=3.48 ps=24.7 pd=24.7

* SECOND STAGE
* M6 must sink 80 uA at out = 0.23 V, so it runs near weak inversion, and an lvt device at the
* stacks' density could not. Its gm sets the output pole under the 2 pF load, which the
* follower's margin needs.
XM6 out db vss vss sky130_fd_pr__nfet_01v8 w=39 l=1 nf=6 as=8.84 ad=6.63 ps=28.72 pd=2.04  $ three times the first width, for the output pole
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=1 nf=15 as=11.6 ad=11.6 ps=84.64 pd=84.64  $ 15 reference units, 57 uA

* ROW-END DUMMIES
* The pair's dummies lie wholly on the tail, well and gate too. The mirror's have their gates
* on vss, not on their own diffusion, because a gate on db cost the follower about 2 deg of
* phase margin on the extracted core.
XMd1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5 nf=1 as=0 ad=8.5 ps=0 pd=50.68
XMd2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5 nf=1 as=0 ad=8.5 ps=0 pd=50.68
XMd3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5 nf=1 as=0 ad=8.5 ps=0 pd=50.68
XMd4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2.5 nf=1 as=0 ad=8.5 ps=0 pd=50.68
XMd5 da vss da vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 nf=1 as=0 ad=3.4 ps=0 pd=20.68
XMd6 db vss db vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 nf=1 as=0 ad=3.4 ps=0 pd=20.68

* COMPENSATION
XRz db zc vss sky130_fd_pr__res_high_po w=1.41 l=20  $ about 4.8 kOhm, zero below the follower's crossover with the wider M6
XCc1 zc out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5  $ three units, 3.4 pF, for the follower's margin at ss_cold
XCc2 zc out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCc3 zc out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
.ends
