meason_core noise shares and input transconductance as a follower

.options sparse
.include spice/meason_core.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 hb=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 dc {vcm} ac 1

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

.control
op
let gm1_us = @m.xcore.xop.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
echo "gm1_us = $&gm1_us"

* One point a summary keeps a vector for each device.
noise v(out) Vcm dec 10 100 1e4 1
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata opshares_noise.txt all
.endc
.end
