Meason chain: supply ramp, bias start-up, offset calibration and +-20 uA pulses
.include spice/meason_core.spice
.include spice/meason_channel.spice

* SUPPLY AND REFERENCES
Vdd vdd_src 0 pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Vvcm vcm_src 0 pwl(0 0 10u {vcm})
Rvcm vcm_src vcm 1k

* ELECTRODE
* Randles model of the return electrode, with its bath at vcm.
Vbath bath 0 pwl(0 0 10u {vcm})
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

* INPUT
* Biphasic +-20 uA into the electrode after calibration, 100 ns edges.
Iin bath elec pwl(0 0 105u 0 105.1u 20u 125u 20u 125.1u -20u 145u -20u 145.1u 0)

* LOGIC PINS
Vclk clk_src 0 pulse(0 {vdd} 0.5u 100n 100n 400n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 12u 0 12.1u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 10u {vdd})
Ren en_src en 1k
Vcal cal_src 0 pwl(0 0 10u {vdd})
Rcal cal_src cal_en 1k

* Input buffers of the search logic
Xclk_buf clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_2
Xrst_buf rst_n 0 0 vdd vdd rst_in sky130_fd_sc_hd__buf_2
Xen_buf en 0 0 vdd vdd en_in sky130_fd_sc_hd__buf_2
Xcal_buf cal_en 0 0 vdd vdd cal_in sky130_fd_sc_hd__buf_2

* SEARCH LOGIC
* The integrator's comparator and frame inputs are held low, since the integrator is not in this
* deck yet, and its outputs go to bridges only.
Vcmp2 cmp2 0 0
Vframe frame_in 0 0
Ain [clk_in rst_in en_in cal_in cmp cmp2 frame_in] [d_clk d_rst d_en d_cal d_cmp d_cmp2 d_frame] to_logic
Asearch [d_clk d_rst d_en d_cal d_cmp d_cmp2 d_frame]
+ [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_run d_eval d_strobe d_ready d_sat
+ d_u5 d_u4 d_u3 d_u2 d_u1 d_u0 d_sat2 d_pka d_pkb d_ci_rst
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_ovf] search
Aout [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_run d_eval d_strobe d_ready d_sat
+ d_u5 d_u4 d_u3 d_u2 d_u1 d_u0 d_sat2 d_pka d_pkb d_ci_rst
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_ovf]
+ [t5 t4 t3 t2 t1 t0 run eval strobe ready sat u5 u4 u3 u2 u1 u0 sat2 pka pkb ci_rst
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid ovf] from_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd}
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/meason_sar.vvp"]

* CHANNEL
Xchannel vdd 0 vcm elec out en run eval strobe t5 t4 t3 t2 t1 t0 cmp meason_channel
Cnext out 0 2p

.control
save v(vdd) v(out) v(elec) v(vcm) v(ready) v(sat) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) i(Vdd)
+ v(eval) v(xchannel.vbp) @Iin[current]
tran 20n 150u
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(vdd) v(out) v(elec) v(vcm) v(ready) v(eval) v(xchannel.vbp) @Iin[current]
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

meas tran v_dd find v(vdd) at=100u
let v_half = v_dd / 2
meas tran t_ready when v(ready)=$&v_half rise=1
meas tran v_elec find v(elec) at=100u
meas tran v_vcm find v(vcm) at=100u
meas tran i_dd avg i(Vdd) from=90u to=100u
meas tran v_base avg v(out) from=100u to=105u
meas tran v_pos avg v(out) from=120u to=125u
meas tran v_neg avg v(out) from=140u to=145u
meas tran b5 find v(t5) at=100u
meas tran b4 find v(t4) at=100u
meas tran b3 find v(t3) at=100u
meas tran b2 find v(t2) at=100u
meas tran b1 find v(t1) at=100u
meas tran b0 find v(t0) at=100u
meas tran v_sat find v(sat) at=100u

let t_ready_us = t_ready * 1e6
let offset_mv = abs(v_elec - v_vcm) * 1e3
let idd_ua = -i_dd * 1e6
let zt_pos = (v_base - v_pos) / 20e-6
let zt_neg = (v_neg - v_base) / 20e-6
let zt_kohm = (zt_pos + zt_neg) / 2e3
let zt_low_kohm = zt_pos / 1e3
if zt_neg < zt_pos
  let zt_low_kohm = zt_neg / 1e3
end
let code = (32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0) / v_dd
let code = floor(code + 0.5)
let sat = floor(v_sat / v_dd + 0.5)

echo "t_ready_us = $&t_ready_us"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "zt_kohm = $&zt_kohm"
echo "zt_low_kohm = $&zt_low_kohm"
echo "code = $&code"
echo "sat = $&sat"
.endc
.end
