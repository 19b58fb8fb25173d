.subckt meason_tgate_sense a b on onb vdd vss
* a is the inner diffusion of both devices, so it goes to the op-amp input
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ under 1 kOhm with the PMOS at ss_cold
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16
.ends
