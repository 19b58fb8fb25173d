.subckt meason_opamp vdd vss vbp inp inn out da db

* INPUT PAIR AND TAIL
* The pair's wells are tied to the common source to keep |Vgs| low at ss_cold.
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=14 as=11.6 ad=10.15 ps=84.64 pd=74.06  $ 14 reference units, 56 uA
XM1 da inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=40 as=152.25 ad=145 ps=1062.18 pd=1011.6  $ 1000 um2 for flicker, gm/Id near 17
XM2 db inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=40 as=152.25 ad=145 ps=1062.18 pd=1011.6

* MIRROR LOAD
* Three L = 8 devices in series per side, because nfet_01v8_lvt is binned only up to L = 8.
* The stack gives 1.2 times the pair's gate area at a low gm, so its noise stays small.
XM3_1 da da n3_1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM3_2 n3_1 da n3_2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM3_3 n3_2 da vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_1 db da n4_1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_2 n4_1 da n4_2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74
XM4_3 n4_2 da vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=8 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74

* SECOND STAGE
XM6 out db vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16  $ gate at the mirror level
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=1 nf=15 as=11.6 ad=11.6 ps=84.64 pd=84.64  $ 15 reference units, 60 uA

* COMPENSATION
* The mirror pole sits at a few MHz, so only half of gm1 reaches the output at crossover.
* Cc is sized for that half, which is why it is far below 8 pF.
XRz db zc vss sky130_fd_pr__res_high_po w=1.41 l=20  $ about 4.8 kOhm, zero near the second pole
XCc zc out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=4  $ 2.2 pF, 2.5 pF at the high corner
.ends
