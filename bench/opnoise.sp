meason_core input voltage noise as a follower

.options sparse
.include spice/meason_core.spice
.include spice/meason_bias.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 hb=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 dc {vcm} ac 1
Vcmol vcmol 0 {vcm}

* BIAS
Ren vdd en 1k
Xbias vdd vss en vbp meason_bias

* MID-SCALE CODE
Vt5 t5s 0 {b5*vdd}
Vt4 t4s 0 {b4*vdd}
Vt3 t3s 0 {b3*vdd}
Vt2 t2s 0 {b2*vdd}
Vt1 t1s 0 {b1*vdd}
Vt0 t0s 0 {b0*vdd}
Vtb5 tb5s 0 {(1-b5)*vdd}
Vtb4 tb4s 0 {(1-b4)*vdd}
Vtb3 tb3s 0 {(1-b3)*vdd}
Vtb2 tb2s 0 {(1-b2)*vdd}
Vtb1 tb1s 0 {(1-b1)*vdd}
Vtb0 tb0s 0 {(1-b0)*vdd}
Vh hs 0 {hb*vdd}
Vhb hbs 0 {(1-hb)*vdd}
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

* FOLLOWER UNDER TEST
* The source resistor on inp is kept noiseless, because only the core's own noise is wanted.
Rinp vcm inp 1k noisy=0
xcore vdd vss vbp inp out out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_core
Cload out vss 2p

* OPEN-LOOP COPY FOR GBW
* Lbreak closes the loop at DC only, so the copy keeps its operating point.
Rinpol vcmol inpol 1k noisy=0
xcoreol vdd vss vbp inpol innol outol t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_core
Lbreak outol innol 1e6
Cbreak innol drive 1
Vdrive drive vcmol dc 0 ac 1
Cloadol outol vss 2p

.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
echo "vos_mv = $&vos_mv"

ac dec 50 1 1e9
let gain = abs(v(outol))
meas ac f_unity when gain=1 fall=1
let gbw_mhz = f_unity / 1e6
let a0_db = db(gain[0])
echo "gbw_mhz = $&gbw_mhz"
echo "a0_db = $&a0_db"

noise v(out) Vcm dec 20 10 1e6
setplot noise1
let en = inoise_spectrum * 1e9
let en_10_nv = en[0]
let en_10k_nv = en[60]
let en_white_nv = en[100]
echo "en_10_nv = $&en_10_nv"
echo "en_10k_nv = $&en_10k_nv"
echo "en_white_nv = $&en_white_nv"
.endc
.end
