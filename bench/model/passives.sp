Meason model: feedback network behind sw_in, and sw_sense and sw_cal closed at vcm

* SUPPLIES
Vdd vdd 0 {vdd}
Vref ref 0 {vcm}

* SWITCH DRIVERS
* run is high, so the kit inverters close sw_in and sw_sense as in the channel.
Vhigh high 0 {vdd}
Rrun high run 1k noisy=0
Xrun_b run 0 0 vdd vdd run_onb sky130_fd_sc_hd__inv_2
Xrun_on run_onb 0 0 vdd vdd run_on sky130_fd_sc_hd__inv_2

* FEEDBACK THROUGH sw_in
* out is held at vcm, so the impedance seen from elec is v(elec) per ampere.
Vout out 0 dc {vcm} ac 0
Iin 0 elec dc 0 ac 1
Xsw_in elec fb run_on run_onb vdd 0 meason_tgate_in
Xfeedback fb out 0 meason_feedback

* SWITCHES AT VCM
* 1 uA through each closed switch into vcm.
Isense 0 inn_s dc 1u
Xsw_sense inn_s ref run_on run_onb vdd 0 meason_tgate_sense
Ical 0 inn_c dc 1u
Xsw_cal inn_c ref run_on run_onb vdd 0 meason_tgate_cal

.control
set wr_singlescale
set wr_vecnames

op
wrdata model_switches.txt v(inn_s) v(inn_c) v(ref)

ac dec 20 10 10meg
wrdata model_feedback.txt vr(elec) vi(elec)

* Rf plus sw_in at the lowest frequency, where Cf is negligible
let zf_kohm = vr(elec)[0] / 1e3
echo "zf_kohm = $&zf_kohm"
.endc
.end
