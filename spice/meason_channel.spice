.subckt meason_channel vdd vss vcm elec out en run eval strobe t5 t4 t3 t2 t1 t0 cmp

* ANALOG PATH
Xbias vdd vss en vbp meason_bias
Xcore vdd vss vbp vcm inn out tr5 tr4 tr3 tr2 tr1 tr0 trb5 trb4 trb3 trb2 trb1 trb0 half halfb
+ meason_core
Xfeedback fb out vss meason_feedback
Xcomp vdd vss out vcm strobe_buf cmp meason_comp

* VCM DECOUPLING
* The pair's tail moves inp through its gate capacitance, and vcm comes through the system's
* source resistance, so the follower's phase margin needs about 5 pF on vcm at the core.
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* MODE SWITCHES
* The signal current flows through sw_in alone, and the op-amp senses the electrode through
* sw_sense, which carries no current, so the electrode stays the virtual ground.
Xsw_in elec fb run_on run_onb vdd vss meason_tgate_in
Xsw_sense inn elec run_on run_onb vdd vss meason_tgate_sense
Xsw_fol inn out fol_on fol_onb vdd vss meason_tgate_fol
Xsw_cal inn vcm cal_on cal_onb vdd vss meason_tgate_cal

* RUN DRIVERS
Xrun_b run vss vss vdd vdd run_onb sky130_fd_sc_hd__inv_2
Xrun_on run_onb vss vss vdd vdd run_on sky130_fd_sc_hd__inv_2

* CALIBRATION PHASES
* sw_cal follows eval at once, while sw_fol waits for eval through two delay gates (about 1 ns).
* Into evaluate, sw_cal therefore closes before sw_fol opens, so inn never floats while the
* op-amp integrates. Out of evaluate, sw_cal opens before sw_fol closes, because out may then
* sit at a rail.
Xeval_b eval vss vss vdd vdd eval_b sky130_fd_sc_hd__inv_1
Xcal_on eval_b vss vss vdd vdd cal_on sky130_fd_sc_hd__inv_1
Xcal_onb cal_on vss vss vdd vdd cal_onb sky130_fd_sc_hd__inv_1
Xdelay1 eval vss vss vdd vdd eval_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 eval_d1 vss vss vdd vdd eval_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xen_b en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
Xfol_on run eval_d2 en_b vss vss vdd vdd fol_on sky130_fd_sc_hd__nor3_1
Xfol_onb fol_on vss vss vdd vdd fol_onb sky130_fd_sc_hd__inv_1

* HALF UNIT
* Switched in during evaluate only, so the search settles on the nearest code.
Xhalf eval_b vss vss vdd vdd half sky130_fd_sc_hd__inv_1
Xhalf_b half vss vss vdd vdd halfb sky130_fd_sc_hd__inv_1

* STROBE
Xstrobe strobe vss vss vdd vdd strobe_buf sky130_fd_sc_hd__buf_2

* TRIM BITS
Xtb5 t5 vss vss vdd vdd trb5 sky130_fd_sc_hd__inv_1
Xtb4 t4 vss vss vdd vdd trb4 sky130_fd_sc_hd__inv_1
Xtb3 t3 vss vss vdd vdd trb3 sky130_fd_sc_hd__inv_1
Xtb2 t2 vss vss vdd vdd trb2 sky130_fd_sc_hd__inv_1
Xtb1 t1 vss vss vdd vdd trb1 sky130_fd_sc_hd__inv_1
Xtb0 t0 vss vss vdd vdd trb0 sky130_fd_sc_hd__inv_1
Xt5 trb5 vss vss vdd vdd tr5 sky130_fd_sc_hd__inv_1
Xt4 trb4 vss vss vdd vdd tr4 sky130_fd_sc_hd__inv_1
Xt3 trb3 vss vss vdd vdd tr3 sky130_fd_sc_hd__inv_1
Xt2 trb2 vss vss vdd vdd tr2 sky130_fd_sc_hd__inv_1
Xt1 trb1 vss vss vdd vdd tr1 sky130_fd_sc_hd__inv_1
Xt0 trb0 vss vss vdd vdd tr0 sky130_fd_sc_hd__inv_1
.ends
