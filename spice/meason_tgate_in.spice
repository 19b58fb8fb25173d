.subckt meason_tgate_in a b on onb vdd vss
* a is the inner diffusion of both devices, the smaller junction
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ carries most of the current at vcm
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ holds Ron under 500 Ohm at vcm + 50 mV, ss_cold
.ends
