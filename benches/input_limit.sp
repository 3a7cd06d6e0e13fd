finebias_lna largest 5.9 GHz tone with every HBT at 1.5 V or less, trimmed code held
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc

* Tone from 50 ohm into rf_in, rf_out into 50 ohm. vlevel holds the EMF amplitude that the search
* alters. The tone is stepped on at t = 0, or ramped over ramp_ns when --at sets it above 0.
.param ramp_ns=0
vlevel level 0 dc 0
btone tone 0 v = v(level) * ({ramp_ns} > 0 ? min(time / ({ramp_ns} * 1n), 1) : 1) * sin(2 * pi * 5.9g * time)
rsource tone rf_in 50
rload rf_out 0 50

.include $ROOT/benches/input_limit_search.inc
.end
