finebias_lna power-up and bias trim with the SAR in d_cosim, ending after the search
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/startup_circuit.inc

xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna

* The mismatch samples read only the trim, so no tone is applied and the run stops after the
* trimmed current has been averaged
rsource rf_in 0 50
rload rf_out 0 50

.save v(done) v(enable) v(vdd_logic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.control
set num_threads=1
tran 0.1n 2.9u 0 0.5n

let core = -@q.xdut.xcore.xq2.qnpn13g2[ie]
let half = v(vdd_logic) / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)

let threshold = vecmax(v(vdd_logic)) / 2
set threshold = "$&threshold"
meas tran settle trig v(enable) val=$threshold rise=1 targ v(done) val=$threshold rise=1
meas tran core_untrimmed avg core from=1.5u to=1.6u
meas tran core_trimmed avg core from=2.8u to=2.9u
meas tran final_code find code at=2.9u

let settle_us = settle * 1e6
let core_error_pct = 100 * (core_trimmed / 2.5m - 1)
let untrimmed_error_pct = 100 * (core_untrimmed / 2.5m - 1)
echo "final_code = $&final_code"
echo "settle_us = $&settle_us"
echo "core_error_pct = $&core_error_pct"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
.endc
.end
