* Channel held in run mode at the mid-scale code, out loaded by the next stage.
* Bench resistors are noiseless, so .noise counts only the channel and the electrode load.
.include spice/meason_core.spice
.include spice/meason_channel.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd} ac 0
Vvcm vcm_src 0 dc {vcm} ac 0
Rvcm vcm_src vcm 1k noisy=0
Vbath bath 0 dc {vcm} ac 0

* LOGIC PINS
Vhigh high 0 {vdd}
Vlow low 0 0
Ren high en 1k noisy=0
Rrun high run 1k noisy=0
Reval low eval 1k noisy=0
Rstrobe low strobe 1k noisy=0

* TRIM CODE
* Mid-scale unless a run sets code (signoff sim ... --at code=24,40).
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
