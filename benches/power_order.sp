finebias_lna power-up with one rail late: vcc_up and logic_up are the times each rail is up
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param logic_threshold={vdd_logic/2}

xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna

* Each rail ramps over 1 us and is up at its own time. Reset and enable follow the later rail as
* they follow both in the start-up bench.
.param vcc_up=1.1u logic_up=1.1u
.param later={max(vcc_up, logic_up)}
.csparam later={later}
vcc vcc 0 pwl(0 0 {vcc_up - 1u} 0 {vcc_up} {vdd})
vlogic vdd_logic 0 pwl(0 0 {logic_up - 1u} 0 {logic_up} {vdd_logic})
iref 0 iref pwl(0 0 {vcc_up - 1u} 0 {vcc_up} 100u)
riref iref 0 10meg

vclock clock_source 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n)
rclock clock_source clock 100
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 {later + 0.2u} 0 {later + 0.201u} {vdd_logic})
rreset reset_source rst_n 100
venable enable_source 0 pwl(0 0 {later + 0.523u} 0 {later + 0.524u} {vdd_logic})
renable enable_source enable 100
vband band_source 0 0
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

rsource rf_in 0 50
rload rf_out 0 50

.save v(done) v(enable) v(vdd_logic) v(vcc)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save v(xdut.col) v(xdut.xcore.casc) v(xdut.emit) v(xdut.ibias) v(xdut.xcore.remit)
.save v(xdut.xcore.stack1) v(xdut.xcore.stack2)
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.control
set num_threads=1
let stop = later + 1.6u
set stop = "$&stop"
tran 0.1n $stop 0 0.5n

let core = -@q.xdut.xcore.xq2.qnpn13g2[ie]
let half = v(vdd_logic) / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let from = later + 1.4u
let to = later + 1.5u
set from = "$&from"
set to = "$&to"
meas tran core_trimmed avg core from=$from to=$to
meas tran final_code find code at=$to
let threshold = vecmax(v(vdd_logic)) / 2
set threshold = "$&threshold"
meas tran settle trig v(enable) val=$threshold rise=1 targ v(done) val=$threshold rise=1

* Every HBT from the first ramp on
let vce_q1 = v(xdut.xcore.casc) - v(xdut.emit)
let vce_q2 = v(xdut.col) - v(xdut.xcore.casc)
let vce_replica = v(xdut.ibias) - v(xdut.xcore.remit)
let vce_stack1 = v(xdut.xcore.stack1) - v(xdut.xcore.stack2)
meas tran peak_q1 max vce_q1
meas tran peak_q2 max vce_q2
meas tran peak_replica max vce_replica
meas tran peak_stack1 max vce_stack1
meas tran peak_stack2 max v(xdut.xcore.stack2)
meas tran core_peak max core

let core_error_pct = 100 * (core_trimmed / 2.5m - 1)
let core_peak_ma = core_peak * 1e3
let settle_us = settle * 1e6
let vce_peak_v = max(max(max(peak_q1, peak_q2), max(peak_replica, peak_stack1)), peak_stack2)
echo "final_code = $&final_code"
echo "settle_us = $&settle_us"
echo "core_error_pct = $&core_error_pct"
echo "core_peak_ma = $&core_peak_ma"
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
