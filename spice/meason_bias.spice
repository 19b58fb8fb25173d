.subckt meason_bias vdd vss en vbp

* EN INVERTER
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* BETA MULTIPLIER CORE
* The NMOS side runs in strong inversion with long channels. The current noise that the
* loop leaves in the core then falls with the larger drop across Rref and the lower gm,
* and the flicker noise falls with gate area. The core carries about 2 uA a side.
XMpa_1 na vbc pa_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ two in series for low gm
XMpa_2 pa_mid vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
XMpc_1 vbc vbc pc_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ matched to Mpa
XMpc_2 pc_mid vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
XMna_1 na na na_mid vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ W/L = 1/4 over 400 um2
XMna_2 na_mid na vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XMnb vbc na nr vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ W/L = 2, K = 8
* Rref is folded into twelve strips in series, 72 kOhm at tt as one 312 um strip. Each strip
* is shorter than 312/12 um by the resistance of the head that it adds.
XRref1 nr nr1 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref4 nr3 nr4 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref5 nr4 nr5 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref6 nr5 nr6 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref7 nr6 nr7 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref8 nr7 nr8 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref9 nr8 nr9 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref10 nr9 nr10 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref11 nr10 nr11 vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRref12 nr11 vss vss sky130_fd_pr__res_high_po w=1.41 l=24.89
* Edge strips of the same size, both ends on vss, so that the outer strips etch as the inner ones
XRrefd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=24.89
XRrefd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=24.89

* OUTPUT BRANCH
* Mno is one device, not a stack like Mna, to keep the gate load of na low for start-up.
* Its width sets the output ratio near 1.8.
XMno vbp na vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=20 nf=2 as=2.436 ad=1.218 ps=17.96 pd=8.98 $ 3.8 uA at tt
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ reference PMOS of the channel

* START-UP
* Ms1 draws current from the PMOS diode into the NMOS diode while nst is high. Once the
* reference runs, Msd holds nst near vss and Ms1 sees a gate-source voltage near -0.8 V.
XMsu nst enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, 0.2 to 0.3 uA
XMsd nst na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four times Mna's W/L
XMse nst enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMs1 vbc nst na vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* DISABLE
XMoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMoffc vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMoffn na enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends
