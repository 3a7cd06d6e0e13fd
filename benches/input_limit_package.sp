finebias_lna in its package: largest 5.9 GHz tone at the board with every HBT at 1.5 V or less
.include $ROOT/spice/finebias_lna.spice
.include $ROOT/benches/package_wires.inc
.include $ROOT/benches/fixture.inc

* Tone from 50 ohm into the board end of the rf_in wire, the rf_out wire into 50 ohm. vlevel holds
* the EMF amplitude that the search alters. The tone is stepped on at t = 0, or ramped over ramp_ns
* when --at sets it above 0.
.param ramp_ns=0
vlevel level 0 dc 0
btone tone 0 v = v(level) * ({ramp_ns} > 0 ? min(time / ({ramp_ns} * 1n), 1) : 1) * sin(2 * pi * 5.9g * time)
rsource tone rf_in 50
rload rf_out 0 50

.include $ROOT/benches/input_limit_search.inc
.end
