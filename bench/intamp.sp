meason_intamp: supply current, gain, evaluate window, packet settling and trim

.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 hb=0 en_on=1 ramp=0
.param vos=0 yinit=0 fol0=1 fol1=1 cal1=0 qpos=0 qneg=0
.param ri_on=0 dcfb=0 fol_ac=0 dump_ac=0
.param tsw=1u tpk=2u

* SUPPLIES
* The op-amp has its own supply source, so idd_ua is its current alone. en and the code follow it.
Vdd vdd 0 {vdd}
Vdda vdda 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
Vss vss 0 0
Ven en_src 0 PWL(0 {en_on*vdd*(1-ramp)} 10u {en_on*vdd})
Ren en_src en 1k

* REFERENCE
* vr is the integrator's reference, and vos the test offset in series with inp.
Vr vr 0 {vcm}
Vos inp vr dc {vos}

* CODE
Et5 t5s 0 vdda 0 {b5}
Et4 t4s 0 vdda 0 {b4}
Et3 t3s 0 vdda 0 {b3}
Et2 t2s 0 vdda 0 {b2}
Et1 t1s 0 vdda 0 {b1}
Et0 t0s 0 vdda 0 {b0}
Etb5 tb5s 0 vdda 0 {1-b5}
Etb4 tb4s 0 vdda 0 {1-b4}
Etb3 tb3s 0 vdda 0 {1-b3}
Etb2 tb2s 0 vdda 0 {1-b2}
Etb1 tb1s 0 vdda 0 {1-b1}
Etb0 tb0s 0 vdda 0 {1-b0}
Eh hs 0 vdda 0 {hb}
Ehb hbs 0 vdda 0 {1-hb}
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rtb5 tb5s tb5 1k
Rtb4 tb4s tb4 1k
Rtb3 tb3s tb3 1k
Rtb2 tb2s tb2 1k
Rtb1 tb1s tb1 1k
Rtb0 tb0s tb0 1k
Rh hs half 1k
Rhb hbs halfb 1k

* DEVICE UNDER TEST
* The loop is broken at the output for the loop-gain analyses, by voltage and current injection.
Xamp vdda vss en inp xi yamp t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_intamp
Vprobe yo yamp dc 0 ac 0
Iprobe 0 yamp dc 0 ac 0

* INTEGRATOR
* Cyo stands for the comparator's gate and the wiring on yo.
Ci yo xi 8p
Cyo yo 0 20f
Cxi xi 0 1p
Ri xi vr {ri_on*250k + (1-ri_on)*1e15}

* SWITCHES
* fol closes the follower through Vy, which holds yo at yinit above xi. cal ties xi to vr for the
* evaluate window and closes just before fol opens. ngspice leaves its switches open in .ac, so
* the loop-gain runs close the follower, the packet and the DC path through resistors instead.
.model swm sw vt=0.5 vh=0 ron=1 roff=1e13
.model swk sw vt=0.5 vh=0 ron=2k roff=1e13
Vfol fol 0 PWL(0 {fol0} {tsw} {fol0} {tsw+1n} {fol1})
Vcal cal 0 PWL(0 0 {tsw-1n} 0 {tsw-0.5n} {cal1})
Vy yo yofs dc {yinit}
Sfol yofs xi fol 0 swm
Scal xi vr cal 0 swm
Rfol_ac yofs xi {fol_ac*1 + (1-fol_ac)*1e15}
Rdc yo xi {dcfb*10meg + (1-dcfb)*1e15}

* PACKET
* 0.83 pF charged to vdd, then dumped between xi and vr through 2 kOhm for the half clock,
* with either plate on xi. A positive packet lowers yo by about 0.19 V.
Vchg chg 0 PWL(0 {1-dump_ac} {tpk-1n} {1-dump_ac} {tpk-0.5n} 0)
Vpos dpos 0 PWL(0 0 {tpk} 0 {tpk+0.5n} {qpos})
Vneg dneg 0 PWL(0 0 {tpk} 0 {tpk+0.5n} {qneg})
Cpk pk1 pk2 0.83p
Sc1 pk1 vdd chg 0 swm
Sc2 pk2 0 chg 0 swm
Sp1 pk1 xi dpos 0 swk
Sp2 pk2 vr dpos 0 swm
Sn1 pk2 xi dneg 0 swk
Sn2 pk1 vr dneg 0 swm
Rpk1_ac pk1 xi {dump_ac*2k + (1-dump_ac)*1e15}
Rpk2_ac pk2 vr {dump_ac*1 + (1-dump_ac)*1e15}

* The default reltol leaves about a millivolt of error on xi, the size of the settling limit.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set noaskquit

* POWER-UP
* Supply and en ramp over 10 us with the op-amp as a follower at mid-scale.
alterparam ramp=1
reset
tran 20n 60u
meas tran idd_a avg i(Vdda) from=50u to=60u
let idd_ua = -idd_a * 1e6
echo "idd_ua = $&idd_ua"
let start_level = 0.9 * idd_a
meas tran t_start when i(Vdda)=$&start_level cross=1
let start_us = t_start * 1e6
echo "start_us = $&start_us"
alterparam ramp=0

alterparam en_on=0
reset
op
let idd_off_na = -i(Vdda) * 1e9
echo "idd_off_na = $&idd_off_na"
alterparam en_on=1
destroy all

* TRIM RANGE
* Output-referred offset of the follower, yo - inp.
alterparam b5=0
reset
op
let code0_mv = (v(yo) - v(inp)) * 1e3
echo "code0_mv = $&code0_mv"

alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let code31_mv = (v(yo) - v(inp)) * 1e3
set code31 = $&code31_mv

alterparam b5=1
reset
op
let code63_mv = (v(yo) - v(inp)) * 1e3
echo "code63_mv = $&code63_mv"

alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let untrimmed_mv = (v(yo) - v(inp)) * 1e3
echo "untrimmed_mv = $&untrimmed_mv"
set untrimmed = $&untrimmed_mv
let lsb_mv = untrimmed_mv - $code31
echo "lsb_mv = $&lsb_mv"

alterparam hb=1
reset
op
let half_mv = (v(yo) - v(inp)) * 1e3 - $untrimmed
echo "half_mv = $&half_mv"
destroy all

* SEARCH
* As in evaluate, with the half unit in: a bit is kept while the offset stays below zero.
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  let on5 = floor(trial / 32) - 2 * floor(trial / 64)
  let on4 = floor(trial / 16) - 2 * floor(trial / 32)
  let on3 = floor(trial / 8) - 2 * floor(trial / 16)
  let on2 = floor(trial / 4) - 2 * floor(trial / 8)
  let on1 = floor(trial / 2) - 2 * floor(trial / 4)
  let on0 = floor(trial / 1) - 2 * floor(trial / 2)
  alterparam b5=$&on5
  alterparam b4=$&on4
  alterparam b3=$&on3
  alterparam b2=$&on2
  alterparam b1=$&on1
  alterparam b0=$&on0
  reset
  op
  if v(yo) lt v(inp)
    let found = $code + $weight
    set code = $&found
  end
  destroy all
end
let found = $code
let on5 = floor(found / 32) - 2 * floor(found / 64)
let on4 = floor(found / 16) - 2 * floor(found / 32)
let on3 = floor(found / 8) - 2 * floor(found / 16)
let on2 = floor(found / 4) - 2 * floor(found / 8)
let on1 = floor(found / 2) - 2 * floor(found / 4)
let on0 = floor(found / 1) - 2 * floor(found / 2)
alterparam b5=$&on5
alterparam b4=$&on4
alterparam b3=$&on3
alterparam b2=$&on2
alterparam b1=$&on1
alterparam b0=$&on0
echo "code = $code"
alterparam hb=0
reset
op
let residual_mv = (v(yo) - v(inp)) * 1e3
echo "residual_mv = $&residual_mv"
destroy all

* FOLLOWER
* The reset phase, Ci shorted, at the code found. T = (Tv Ti - 1) / (Tv + Ti + 2), from voltage and
* then current injection at the output. The gain at 10 Hz is taken as the DC gain, with yo at
* vcm and at vcm +-0.4 V.
alterparam fol_ac=1
set gain_min = 1e9
foreach y -0.4 0 0.4
  alterparam yinit=$y
  reset
  alter Vprobe ac = 1
  ac dec 20 10 1g
  set voltage_plot = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 10 1g
  alter Iprobe ac = 0
  let tv = -{$voltage_plot}.v(yamp) / {$voltage_plot}.v(yo)
  let forward = -i(Vprobe)
  let ti = (1 - forward) / forward
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain0 = db(loop[0])
  if gain0 lt $gain_min
    set gain_min = $&gain0
  end
  if $y eq 0
    let t_mag = abs(loop)
    let t_phase = 180 / pi * cph(loop)
    meas ac f_fol when t_mag=1 fall=1
    meas ac ph_fol find t_phase at=f_fol
    let pm_fol_deg = 180 + ph_fol
    let f_fol_mhz = f_fol / 1e6
    echo "pm_fol_deg = $&pm_fol_deg"
    echo "f_fol_mhz = $&f_fol_mhz"
  end
  destroy all
end
let dc_gain_db = $gain_min
echo "dc_gain_db = $&dc_gain_db"
alterparam yinit=0

* NOISE
* Input-referred, integrated from 10 Hz to 100 kHz, in the same follower.
reset
alter Vos ac = 1
noise v(yo) Vos dec 20 10 100k
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
destroy all
alterparam fol_ac=0

* RUN-MODE LOOP
* The integrator with Ri and the packet capacitor on xi, its DC level held by Rdc.
alterparam fol0=0
alterparam fol1=0
alterparam dcfb=1
alterparam ri_on=1
alterparam dump_ac=1
reset
alter Vprobe ac = 1
ac dec 20 10 1g
set voltage_plot = $curplot
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 10 1g
alter Iprobe ac = 0
let tv = -{$voltage_plot}.v(yamp) / {$voltage_plot}.v(yo)
let forward = -i(Vprobe)
let ti = (1 - forward) / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let t_mag = abs(loop)
let t_phase = 180 / pi * cph(loop)
meas ac f_run when t_mag=1 fall=1
meas ac ph_run find t_phase at=f_run
let pm_run_deg = 180 + ph_run
let f_run_mhz = f_run / 1e6
echo "pm_run_deg = $&pm_run_deg"
echo "f_run_mhz = $&f_run_mhz"
destroy all
alterparam fol0=1
alterparam fol1=1
alterparam dcfb=0
alterparam ri_on=0
alterparam dump_ac=0

* EVALUATE WINDOW
* From the follower, xi is tied to vr at tsw and yo integrates the offset for 3.5 us. The
* difference of two runs at +-0.5 mV removes the residual offset. The half unit is in, as in evaluate.
alterparam hb=1
alterparam fol1=0
alterparam cal1=1
alterparam vos=0.5m
reset
tran 2n 4.6u
meas tran y0p find v(yo) at=1u
meas tran y1p find v(yo) at=4.5u
let swing_p = y1p - y0p
set swing_p = $&swing_p
destroy all
alterparam vos=-0.5m
reset
tran 2n 4.6u
meas tran y0n find v(yo) at=1u
meas tran y1n find v(yo) at=4.5u
let eval_gain = ($swing_p - (y1n - y0n)) / 1m
echo "eval_gain = $&eval_gain"
destroy all
alterparam vos=0
alterparam cal1=0
alterparam hb=0

* PACKET SETTLING
* The follower sets yo at yinit from vr and opens at 1 us. The packet lands at 2 us, and xi is
* read against vr at the end of the half clock. yo starts where it stays inside vcm +-0.35 V.
set worst_pos = 0
set worst_neg = 0
alterparam ri_on=1
alterparam qpos=1
foreach y 0.35 0 -0.16
  alterparam yinit=$y
  reset
  tran 1n 2.6u
  meas tran xe find v(xi) at=2.5u
  meas tran re find v(vr) at=2.5u
  let err = abs(xe - re) * 1e3
  if err gt $worst_pos
    set worst_pos = $&err
  end
  destroy all
end
alterparam qpos=0
alterparam qneg=1
foreach y -0.35 0 0.16
  alterparam yinit=$y
  reset
  tran 1n 2.6u
  meas tran xe find v(xi) at=2.5u
  meas tran re find v(vr) at=2.5u
  let err = abs(xe - re) * 1e3
  if err gt $worst_neg
    set worst_neg = $&err
  end
  destroy all
end
let settle_pos_mv = $worst_pos
let settle_neg_mv = $worst_neg
echo "settle_pos_mv = $&settle_pos_mv"
echo "settle_neg_mv = $&settle_neg_mv"
.endc
.end
