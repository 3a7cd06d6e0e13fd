finebias_lna noise figure at 5.2 GHz, band pin high, trimmed bias (a .noise estimate)
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
alter vband dc = $logic_high
noise v(rf_out) vsource lin 1 5.2e9 5.2e9
let nf_5g2_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "nf_5g2_db = $&nf_5g2_db"
.endc
.end
