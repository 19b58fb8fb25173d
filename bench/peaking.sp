Meason peaking: closed-loop response of the calibration follower from vcm to out, reset phase
.include spice/meason_core.spice
.include spice/meason_channel.spice

* SUPPLY AND REFERENCES
* 10 mV step on vcm for the transient, 10 ns edges.
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 dc {vcm} ac 1 pulse({vcm} {vcm + 10m} 0.2u 10n 10n 10u 20u)
Rvcm vcm_src vcm 1k noisy=0
Vbath bath 0 {vcm}

* LOGIC PINS
Vhigh high 0 {vdd}
Vlow low 0 0
Ren high en 1k noisy=0
Rrun low run 1k noisy=0
Reval low eval 1k noisy=0
Rstrobe low strobe 1k noisy=0

* TRIM CODE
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
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

.control
* CLOSED-LOOP RESPONSE
* H is taken at the channel's vcm pin, because Rvcm and the 5 pF on vcm filter the source.
* Every measure starts from -1, which none can read, so a failed one is caught and not
* printed with an old value.
ac dec 40 1k 1g
let gain_db = db(v(out) / v(vcm))
let gain_db = gain_db - gain_db[0]
let peak = -1
let f_peak = -1
let f_3db = -1
meas ac peak max gain_db > /dev/null
meas ac f_peak max_at gain_db > /dev/null
meas ac f_3db when gain_db=-3 fall=1 > /dev/null
if peak lt 0 or f_peak lt 0 or f_3db lt 0
  echo "Error: the closed-loop response gave no peak or no bandwidth"
  quit 1
end
let peaking_db = peak
let f_peak_mhz = f_peak / 1e6 * (peak gt 0)
let bw_mhz = f_3db / 1e6
echo "peaking_db = $&peaking_db"
echo "f_peak_mhz = $&f_peak_mhz"
echo "bw_mhz = $&bw_mhz"

* EQUIVALENT PHASE MARGIN
* Margin of the two-pole loop with the same peaking. Without peaking zeta is 0.707 or more,
* and only that bound, 65.5 deg, is printed. The real loop loses phase below crossover and
* regains it at the compensation zero, so this reads 2 to 15 deg below the loop bench's
* pm_fol_deg.
let peak_ratio = 10 ^ (peaking_db / 20)
let pm_equiv_deg = 65.5
if peak_ratio gt 1
  let zeta_sq = (1 - sqrt(1 - 1 / peak_ratio ^ 2)) / 2
  let pm_equiv_deg = 180 / pi * atan(2 * sqrt(zeta_sq) / sqrt(sqrt(1 + 4 * zeta_sq ^ 2) - 2 * zeta_sq))
end
echo "pm_equiv_deg = $&pm_equiv_deg"

* PEAKING AT 45 DEG
* The margin formula solved for zeta, with k = 1 + 2 / tan(PM)^2.
let k_45 = 1 + 2 / tan(pi / 4) ^ 2
let zeta_sq_45 = 1 / (2 * sqrt(k_45 ^ 2 - 1))
let peak_45_db = -20 * log10(2 * sqrt(zeta_sq_45 * (1 - zeta_sq_45)))
echo "peak_45_db = $&peak_45_db"

* STEP RESPONSE
tran 1n 1.2u
let out_start = -1
let out_max = -1
let out_end = -1
meas tran out_start find v(out) at=0.19u > /dev/null
meas tran out_max max v(out) from=0.2u to=1.2u > /dev/null
meas tran out_end avg v(out) from=1u to=1.2u > /dev/null
if out_start lt 0 or out_max lt 0 or out_end lt 0
  echo "Error: the step response gave no levels"
  quit 1
end
let overshoot = out_max - out_end
let overshoot_pct = overshoot * (overshoot gt 0) / (out_end - out_start) * 100
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
