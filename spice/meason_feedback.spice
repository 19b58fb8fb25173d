.subckt meason_feedback fb out vss
* RF
* Four 6.2 kOhm segments of res_high_po, 24.85 kOhm at tt, so that Rf plus the input switch
* gives the 25 kOhm transimpedance. 1.41 um wide for 1% matching of the gain over the die.
XRF1 fb rf1 vss sky130_fd_pr__res_high_po w=1.41 l=25.77
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=25.77
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=25.77
XRF4 rf3 out vss sky130_fd_pr__res_high_po w=1.41 l=25.77

* Edge strips of the same size, both ends on vss, so that the outer segments etch as the inner ones
XRFD1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=25.77
XRFD2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=25.77

* CF
* 2.0 pF of MIM in two 22.2 um units, since one 31.4 um unit is over the kit's 30 um limit.
* Top plates on fb, bottom plates on out where the op-amp drives them.
XCF1 fb out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCF2 fb out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
