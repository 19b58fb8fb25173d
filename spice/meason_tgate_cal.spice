.subckt meason_tgate_cal a b on onb vdd vss
* a is the inner diffusion of both devices, so it goes to inn
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ smallest pair under 2 kOhm at ss_cold
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
.ends
