finebias_lna power-up, bias trim with the SAR in d_cosim, then 5.9 GHz tones at -40 and -20 dBm
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/startup_circuit.inc

xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna

* Tones from 50 ohm into 50 ohm: -40 dBm for gain, then -20 dBm for the VCE peak.
* The second source adds 56.9 mV from 2.97 us, an exact number of cycles later, so the phases line up.
vtone tone step 0 sin(0 6.3246m 5.9g 2.95u)
vstep step 0 sin(0 56.921m 5.9g 2.97u)
rsource tone rf_in 50
rload rf_out 0 50

.save v(rf_out) v(done) v(enable) v(strobe) v(comp) i(vcc) i(vlogic) v(vcc) v(vdd_logic)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save v(xdut.col) v(xdut.xcore.casc) v(xdut.emit) v(xdut.ibias) v(xdut.sense) v(xdut.ref)
.save v(xdut.xcore.stack1) v(xdut.xcore.stack2) v(xdut.xcore.remit)
* Q2's emitter carries the collector currents of all eight Q1 slices, whose names the extraction does not keep
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.control
set num_threads=1
tran 0.1n 2.99u 0 0.5n

let core = -@q.xdut.xcore.xq2.qnpn13g2[ie]
let half = v(vdd_logic) / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let supply_power = -(v(vcc) * i(vcc) + v(vdd_logic) * i(vlogic))

* Trim timing and result
let threshold = vecmax(v(vdd_logic)) / 2
set threshold = "$&threshold"
meas tran settle trig v(enable) val=$threshold rise=1 targ v(done) val=$threshold rise=1
meas tran core_untrimmed avg core from=1.5u to=1.6u
meas tran core_trimmed avg core from=2.8u to=2.9u
meas tran final_code find code at=2.9u
meas tran power avg supply_power from=2.7u to=2.9u

* Small tone at the output, its last 10 ns
meas tran out_max max v(rf_out) from=2.96u to=2.97u
meas tran out_min min v(rf_out) from=2.96u to=2.97u

* Every HBT over the whole run, large tone included
let vce_q1 = v(xdut.xcore.casc) - v(xdut.emit)
let vce_q2 = v(xdut.col) - v(xdut.xcore.casc)
let vce_replica = v(xdut.ibias) - v(xdut.xcore.remit)
let vce_stack1 = v(xdut.xcore.stack1) - v(xdut.xcore.stack2)
meas tran peak_q1 max vce_q1
meas tran peak_q2 max vce_q2
meas tran peak_replica max vce_replica
meas tran peak_stack1 max vce_stack1
meas tran peak_stack2 max v(xdut.xcore.stack2)

let settle_us = settle * 1e6
let core_error_pct = 100 * (core_trimmed / 2.5m - 1)
let untrimmed_error_pct = 100 * (core_untrimmed / 2.5m - 1)
let amplitude = (out_max - out_min) / 2
let tone_gain_db = db(amplitude^2 / (2 * 50) / 1e-7) / 2
let power_mw = power * 1e3
let vce_peak_v = max(max(max(peak_q1, peak_q2), max(peak_replica, peak_stack1)), peak_stack2)
echo "final_code = $&final_code"
echo "settle_us = $&settle_us"
echo "core_error_pct = $&core_error_pct"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
echo "tone_gain_db = $&tone_gain_db"
echo "power_mw = $&power_mw"
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
