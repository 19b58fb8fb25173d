Meason psrr trim search: the channel held in evaluate at one trial code, one operating point
* The power-up search's configuration (rtl/meason_sar.sv): en high, run low, eval high, so sw_cal
* ties inn to vcm, sw_fol is open, the op-amp runs open loop on its own offset and the trim, and
* the half unit is on. scripts/psrr_search.py sets code to each trial code of the bisection and
* keeps the bit while out stays below vcm, as the logic does with trim[bit] <= ~cmp.
.include spice/meason_core.spice
.include spice/meason_channel.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Vvcm vcm_src 0 dc {vcm}
Rvcm vcm_src vcm 1k noisy=0
Vbath bath 0 dc {vcm}

* ELECTRODE
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

* LOGIC PINS
Vhigh high 0 {vdd}
Vlow low 0 0
Ren high en 1k noisy=0
Rrun low run 1k noisy=0
Reval high eval 1k noisy=0
Rstrobe low strobe 1k noisy=0

* TRIM CODE
* The trial code; the script replaces this line.
.param code=32
Vt5 t5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vt4 t4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt3 t3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vt2 t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 t0_src 0 {vdd * (code - 2 * floor(code / 2))}
Rt5 t5_src t5 1k noisy=0
Rt4 t4_src t4 1k noisy=0
Rt3 t3_src t3 1k noisy=0
Rt2 t2_src t2 1k noisy=0
Rt1 t1_src t1 1k noisy=0
Rt0 t0_src t0 1k noisy=0

* CHANNEL
Xchannel vdd 0 vcm elec out en run eval strobe t5 t4 t3 t2 t1 t0 cmp meason_channel
Cnext out 0 2p

.control
set wr_singlescale
set wr_vecnames
op
* out against vcm decides the bit; the half unit and the mode switches' drive show the
* configuration, and the bits show the code that was applied.
wrdata psrr_search_op.txt v(vdd) v(out) v(vcm) v(xchannel.half) v(xchannel.cal_on)
+ v(xchannel.fol_on) v(xchannel.run_on) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
