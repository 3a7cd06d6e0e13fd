finebias_lna two-tone intercept, tones at 5.9 and 5.95 GHz from 50 ohm, trimmed bias, two levels
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc

* Levels are available power per tone. They sit well below compression at every corner, so
* IM3 rises 3 dB per dB between them. The window holds exactly 20 ns, one beat period.
vtone1 tone1 0 dc 0 sin(0 1m 5.9g)
vtone2 tone2 tone1 dc 0 sin(0 1m 5.95g)
rsource tone2 rf_in 50
rload rf_out 0 50
.save v(rf_out) v(vdd_logic) v(xdut.sense_latch) v(xdut.ref_latch)
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set index = 0
foreach level -45 -40
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vtone1[sin] = [ 0 $&amplitude 5.9g ]
  alter @vtone2[sin] = [ 0 $&amplitude 5.95g ]
  tran 0.5p 30n 10n 0.5p
  linearize v(rf_out)
  wrdata two_tone_{$index}.txt v(rf_out)
  echo "two_tone_level_$index = $level"
  let next = $index + 1
  set index = "$&next"
end
echo "two_tone_runs = $index"
.endc
.end
