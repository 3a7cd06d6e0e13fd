finebias_lna two-tone intercept, tones at 5.9 and 5.95 GHz from 50 ohm, trimmed bias
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp finebias_lna
.include $ROOT/benches/fixture.inc

* -30 dBm a tone, then -25 dBm; the window holds exactly 20 ns, one beat period
vtone1 tone1 0 dc 0 sin(0 20m 5.9g)
vtone2 tone2 tone1 dc 0 sin(0 20m 5.95g)
rsource tone2 rf_in 50
rload rf_out 0 50
.save v(rf_out) v(vdd_logic) v(xdut.sense) v(xdut.ref)
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 30n 10n 0.5p
linearize v(rf_out)
wrdata two_tone_m30.txt v(rf_out)
alter @vtone1[sin] = [ 0 35.566m 5.9g ]
alter @vtone2[sin] = [ 0 35.566m 5.95g ]
tran 0.5p 30n 10n 0.5p
linearize v(rf_out)
wrdata two_tone_m25.txt v(rf_out)
echo "two_tone_runs = 2"
.endc
.end
