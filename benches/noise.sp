finebias_lna noise figure at 5.9 GHz, trimmed bias (a .noise estimate)
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp finebias_lna
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/nf_measure.inc
.end
