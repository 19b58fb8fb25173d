meason_core as the calibration follower: loop phase margin and settling

.include spice/meason_core.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vstep inp_src vcm dc 0 pulse(0 10m 1u 100n 100n 10u 20u)

* BIAS
Ren vdd en 1k
Xbias vdd vss en vbp meason_bias

* CODE AT MID-SCALE
Vhigh high 0 {vdd}
Rt5 high t5 1k
Rt4 vss t4 1k
Rt3 vss t3 1k
Rt2 vss t2 1k
Rt1 vss t1 1k
Rt0 vss t0 1k
Rtb5 vss tb5 1k
Rtb4 high tb4 1k
Rtb3 high tb3 1k
Rtb2 high tb2 1k
Rtb1 high tb1 1k
Rtb0 high tb0 1k
Rh vss half 1k
Rhb high halfb 1k

* FOLLOWER
* The channel in the reset phase of calibration: sw_fol closed, the other switches open, and fb
* floating behind sw_in.
Rinp inp_src inp 1k
XCvcm1 inp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm2 inp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm3 inp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm4 inp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcore vdd vss vbp inp inn core_out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_core
Vprobe out core_out dc 0 ac 0
Iprobe 0 core_out dc 0 ac 0
Xsw_fol inn out vdd vss vdd vss meason_tgate_fol
Xsw_cal inn inp vss vdd vdd vss meason_tgate_cal
Xsw_sense inn elec vss vdd vdd vss meason_tgate_sense
Xsw_in elec fb vss vdd vdd vss meason_tgate_in
Xfeedback fb out vss meason_feedback
Xcomp vdd vss out inp vss cmp meason_comp
Cnext out vss 2p
Rs elec randles 5k
Rct randles vcm 10meg
Cdl randles vcm 1n

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"

* voltage injection, then current injection; T = (Tv Ti - 1) / (Tv + Ti + 2)
alter Vprobe ac = 1
ac dec 40 1k 1g
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 40 1k 1g
let tv = -ac1.v(core_out) / ac1.v(out)
let forward = -ac2.i(Vprobe)
let ti = (1 - forward) / forward
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let t_mag = abs(loop_gain)
let t_phase = 180 / pi * cph(loop_gain)
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
let pm_fol_deg = 180 + phase_cross
let gbw_mhz = f_cross / 1e6
echo "pm_fol_deg = $&pm_fol_deg"
echo "gbw_mhz = $&gbw_mhz"

alter Iprobe ac = 0
tran 2n 6u
let final = v(out)[length(v(out)) - 1]
let error = abs(v(out) - final)
meas tran t_settled when error=1e-4 cross=last
let settle_fol_ns = (t_settled - 1e-6) * 1e9
echo "settle_fol_ns = $&settle_fol_ns"
.endc
.end
