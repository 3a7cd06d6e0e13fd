finebias_lna band changes while running: trim, a -20 dBm 5.2 GHz tone through a band flip, and a second enable
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param logic_threshold={vdd_logic/2}

xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna

* Supplies and reference ramp up together from a defined start
vcc vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})
vlogic vdd_logic 0 pwl(0 0 0.1u 0 1.1u {vdd_logic})
iref 0 iref pwl(0 0 0.1u 0 1.1u 100u)
riref iref 0 10meg

* Bench clock and reset; enable rises at 1.624 us, falls at 3.0 us and rises again at 3.1 us
vclock clock_source 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n)
rclock clock_source clock 100
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 1.3u 0 1.301u {vdd_logic})
rreset reset_source rst_n 100
venable enable_source 0 pwl(0 0 1.623u 0 1.624u {vdd_logic} 3.0u {vdd_logic} 3.001u 0 3.1u 0 3.101u {vdd_logic})
renable enable_source enable 100

* Band pin: 5.2 GHz from 2.6 us, back to 5.9 GHz at 2.9 us
vband band_source 0 pwl(0 0 2.6u 0 2.6001u {vdd_logic} 2.9u {vdd_logic} 2.9001u 0)
rband band_source band 100

* SAR in Icarus through d_cosim
ain [clock rst_n enable comp] [clock_d rst_n_d enable_d comp_d] input_bridge
.model input_bridge adc_bridge in_low={logic_threshold} in_high={logic_threshold} rise_delay=50p fall_delay=50p
asar [clock_d rst_n_d enable_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=100p
aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d]
+ [sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_strobe done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd_logic} out_undef={logic_threshold} t_rise=100p t_fall=100p

* SAR output drivers: kit buffers at the logic rail
xbuf0 code0 sar_code0 vdd_logic 0 sg13g2_buf_2
xbuf1 code1 sar_code1 vdd_logic 0 sg13g2_buf_2
xbuf2 code2 sar_code2 vdd_logic 0 sg13g2_buf_2
xbuf3 code3 sar_code3 vdd_logic 0 sg13g2_buf_2
xbuf4 code4 sar_code4 vdd_logic 0 sg13g2_buf_2
xbuf5 code5 sar_code5 vdd_logic 0 sg13g2_buf_2
xbufs strobe sar_strobe vdd_logic 0 sg13g2_buf_2

* A -20 dBm 5.2 GHz tone from 50 ohm, 2.55 to 2.8 us. The second source starts exactly 1300
* cycles later with the opposite sign, so the two cancel.
vtone tone stop sin(0 63.246m 5.2g 2.55u)
vstop stop 0 sin(0 -63.246m 5.2g 2.8u)
rsource tone rf_in 50
rload rf_out 0 50

.save v(rf_out) v(done) v(enable) v(band) v(vdd_logic)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save v(xdut.col) v(xdut.xcore.casc) v(xdut.emit) v(xdut.ibias) v(xdut.xcore.remit)
.save v(xdut.xcore.stack1) v(xdut.xcore.stack2)
.save v(xdut.xload.band_drain) v(xdut.xload.band_gate)
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.control
set num_threads=1
tran 0.1n 4.05u 0 0.5n

let core = -@q.xdut.xcore.xq2.qnpn13g2[ie]
let half = v(vdd_logic) / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)

* Core current before and after the flip, with no new search
meas tran core_trimmed avg core from=2.5u to=2.55u
meas tran core_band avg core from=2.85u to=2.9u
meas tran core_back avg core from=2.95u to=3.0u
meas tran first_code find code at=2.95u
meas tran second_code find code at=4.0u

* Output settling: RMS over windows of 13 cycles from the flip, against the last window before the tone stops
let window = 13 / 5.2g
meas tran final_rms rms v(rf_out) from=2.775u to=2.8u
set settle_ns = 0
let start = 2.6u
repeat 66
  let stop = start + window
  set from = "$&start"
  set to = "$&stop"
  meas tran window_rms rms v(rf_out) from=$from to=$to
  if abs(window_rms / final_rms - 1) > 0.01
    let settled = (stop - 2.6u) * 1e9
    set settle_ns = "$&settled"
  end
  let start = stop
end

* Every HBT through the flips, tone included
let vce_q1 = v(xdut.xcore.casc) - v(xdut.emit)
let vce_q2 = v(xdut.col) - v(xdut.xcore.casc)
let vce_replica = v(xdut.ibias) - v(xdut.xcore.remit)
let vce_stack1 = v(xdut.xcore.stack1) - v(xdut.xcore.stack2)
meas tran peak_q1 max vce_q1 from=2.55u to=3.0u
meas tran peak_q2 max vce_q2 from=2.55u to=3.0u
meas tran peak_replica max vce_replica from=2.55u to=3.0u
meas tran peak_stack1 max vce_stack1 from=2.55u to=3.0u
meas tran peak_stack2 max v(xdut.xcore.stack2) from=2.55u to=3.0u

* The band switch over the whole run, power-up included
let gate_drain = v(xdut.xload.band_gate) - v(xdut.xload.band_drain)
meas tran switch_vds max v(xdut.xload.band_drain)
meas tran switch_vgs max v(xdut.xload.band_gate)
meas tran switch_vgd max gate_drain
meas tran switch_vdg min gate_drain
meas tran drain_low min v(xdut.xload.band_drain)

let band_core_error_pct = 100 * (core_band / 2.5m - 1)
let band_core_shift_pct = 100 * (core_band / core_trimmed - 1)
let back_core_shift_pct = 100 * (core_back / core_trimmed - 1)
let band_vce_peak_v = max(max(max(peak_q1, peak_q2), max(peak_replica, peak_stack1)), peak_stack2)
let band_switch_peak_v = max(max(switch_vds, switch_vgs), max(switch_vgd, -switch_vdg))
let band_drain_forward_v = max(0, -drain_low)
let second_enable_codes = abs(second_code - first_code)
echo "first_code = $&first_code"
echo "second_code = $&second_code"
echo "second_enable_codes = $&second_enable_codes"
echo "band_core_error_pct = $&band_core_error_pct"
echo "band_core_shift_pct = $&band_core_shift_pct"
echo "back_core_shift_pct = $&back_core_shift_pct"
echo "band_settle_ns = $settle_ns"
echo "band_vce_peak_v = $&band_vce_peak_v"
echo "band_switch_peak_v = $&band_switch_peak_v"
echo "band_drain_peak_v = $&switch_vds"
echo "band_drain_forward_v = $&band_drain_forward_v"
.endc
.end
