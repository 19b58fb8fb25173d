Meason loop: phase margin in run mode with the Randles electrode, and of the calibration follower
.include spice/meason_core.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 1k
XCvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Vbath bath 0 {vcm}
Ren vdd en 1k
Xbias vdd 0 en vbp meason_bias

* RUN MODE
* The loop is broken at the op-amp output by a Tian probe (voltage and current injection).
Xcore vdd 0 vbp vcm inn core_out vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd meason_core
Vprobe out core_out dc 0 ac 0
Iprobe 0 core_out dc 0 ac 0
Xfeedback fb out 0 meason_feedback
Xsw_in elec fb vdd 0 vdd 0 meason_tgate_in
Xsw_sense inn elec vdd 0 vdd 0 meason_tgate_sense
Xsw_fol inn out 0 vdd vdd 0 meason_tgate_fol
Xsw_cal inn vcm 0 vdd vdd 0 meason_tgate_cal
Xcomp vdd 0 out vcm 0 cmp meason_comp
Cnext out 0 2p
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

* CALIBRATION FOLLOWER
* sw_fol closed, sw_in and sw_sense open, the follower broken the same way. It has its own
* vcm node, because a node shared behind Rvcm would carry both pairs' gates.
Rvcm_f vcm_src vcm_f 1k
XCvcm1_f vcm_f 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm2_f vcm_f 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm3_f vcm_f 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm4_f vcm_f 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xcore_f vdd 0 vbp vcm_f inn_f core_out_f vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd meason_core
Vprobe_f out_f core_out_f dc 0 ac 0
Iprobe_f 0 core_out_f dc 0 ac 0
Xfeedback_f fb_f out_f 0 meason_feedback
Xsw_in_f elec_f fb_f 0 vdd vdd 0 meason_tgate_in
Xsw_sense_f inn_f elec_f 0 vdd vdd 0 meason_tgate_sense
Xsw_fol_f inn_f out_f vdd 0 vdd 0 meason_tgate_fol
Xsw_cal_f inn_f vcm_f 0 vdd vdd 0 meason_tgate_cal
Xcomp_f vdd 0 out_f vcm_f 0 cmp_f meason_comp
Cnext_f out_f 0 2p
Rs_f elec_f randles_f 5k
Rct_f randles_f bath 10meg
Cdl_f randles_f bath 1n

.control
* voltage injection, then current injection; T = (Tv Ti - 1) / (Tv + Ti + 2)
alter Vprobe ac = 1
alter Vprobe_f ac = 1
ac dec 40 1k 1g
alter Vprobe ac = 0
alter Vprobe_f ac = 0
alter Iprobe ac = 1
alter Iprobe_f ac = 1
ac dec 40 1k 1g

let tv = -ac1.v(core_out) / ac1.v(out)
let forward = -ac2.i(Vprobe)
let ti = (1 - forward) / forward
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let tv_f = -ac1.v(core_out_f) / ac1.v(out_f)
let forward_f = -ac2.i(Vprobe_f)
let ti_f = (1 - forward_f) / forward_f
let loop_gain_f = (tv_f * ti_f - 1) / (tv_f + ti_f + 2)

let t_mag = abs(loop_gain)
let t_phase = 180 / pi * cph(loop_gain)
let t_mag_f = abs(loop_gain_f)
let t_phase_f = 180 / pi * cph(loop_gain_f)
let dc_gain_db = 20 * log10(t_mag[0])
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
meas ac f_cross_f when t_mag_f=1 fall=1
meas ac phase_cross_f find t_phase_f at=f_cross_f

let pm_deg = 180 + phase_cross
let f_cross_mhz = f_cross / 1e6
let pm_fol_deg = 180 + phase_cross_f
let f_fol_mhz = f_cross_f / 1e6
echo "pm_deg = $&pm_deg"
echo "f_cross_mhz = $&f_cross_mhz"
echo "loop_dc_db = $&dc_gain_db"
echo "pm_fol_deg = $&pm_fol_deg"
echo "f_fol_mhz = $&f_fol_mhz"

* LOOP GAIN FOR THE DATASHEET
let loop_db = 20 * log10(t_mag)
let loop_deg = t_phase
let follower_db = 20 * log10(t_mag_f)
let follower_deg = t_phase_f
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_gain.txt loop_db loop_deg follower_db follower_deg
.endc
.end
