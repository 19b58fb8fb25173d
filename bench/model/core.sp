Meason model: meason_core as a follower with its bias, at six codes, and open loop

.options sparse
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 hb=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 dc {vcm} ac 1
Vcmol vcmol 0 {vcm}

* BIAS
* The open-loop copy has its own bias, so vbp of the follower is loaded as in the channel.
Ren vdd en 1k noisy=0
Xbias vdd vss en vbp meason_bias
Xbiasol vdd vss en vbpol meason_bias

* CODE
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
Rt5 t5s t5 1k noisy=0
Rt4 t4s t4 1k noisy=0
Rt3 t3s t3 1k noisy=0
Rt2 t2s t2 1k noisy=0
Rt1 t1s t1 1k noisy=0
Rt0 t0s t0 1k noisy=0
Rtb5 tb5s tb5 1k noisy=0
Rtb4 tb4s tb4 1k noisy=0
Rtb3 tb3s tb3 1k noisy=0
Rtb2 tb2s tb2 1k noisy=0
Rtb1 tb1s tb1 1k noisy=0
Rtb0 tb0s tb0 1k noisy=0
Rh hs half 1k noisy=0
Rhb hbs halfb 1k noisy=0

* FOLLOWER
Rinp vcm inp 1k noisy=0
Xcore vdd vss vbp inp out out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_core
Cload out vss 2p

* OPEN LOOP
* Lbreak closes the loop at DC only, so the copy keeps its operating point.
Rinpol vcmol inpol 1k noisy=0
Xcoreol vdd vss vbpol inpol innol outol t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 half halfb meason_core
Lbreak outol innol 1e6
Cbreak innol drive 1
Vdrive drive vcmol dc 0 ac 1
Cloadol outol vss 2p

.control
set wr_singlescale
set wr_vecnames

op
wrdata model_code32.txt v(out) v(vcm)

ac dec 20 1 1g
wrdata model_openloop.txt vm(outol) vp(outol)

noise v(out) Vcm dec 20 10 1meg
setplot noise1
wrdata model_follower_noise.txt inoise_spectrum

alterparam b0=1
reset
op
wrdata model_code33.txt v(out) v(vcm)

alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
reset
op
wrdata model_code31.txt v(out) v(vcm)

alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
wrdata model_code0.txt v(out) v(vcm)

alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
wrdata model_code63.txt v(out) v(vcm)

alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam hb=1
reset
op
wrdata model_half.txt v(out) v(vcm)
.endc
.end
