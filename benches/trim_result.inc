* Power-up and search to 2.9 us, and the trim's result, shared by the benches that end after the search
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
