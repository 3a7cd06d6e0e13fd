finebias_lna noise figure at 5.9 GHz, trimmed bias (a .noise estimate)
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp finebias_lna
.include $ROOT/benches/fixture.inc

* Noiseless 50 ohm source and load: F counts the amplifier alone, source at 290 K
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
noise v(rf_out) vsource lin 1 5.9e9 5.9e9
let nf_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "nf_db = $&nf_db"
.endc
.end
