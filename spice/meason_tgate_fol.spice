.subckt meason_tgate_fol a b on onb vdd vss
* a is the inner diffusion of both devices, so it goes to inn
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 as=6.09 ad=5.22 ps=46.06 pd=39.48 $ three times the sense switch, 281 Ohm at ss_cold, for the follower's phase margin
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=12 as=6.09 ad=5.22 ps=46.06 pd=39.48
.ends
