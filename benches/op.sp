finebias_lna collector-emitter voltages at codes 0, 32, 63 and trimmed
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
rsource rf_in 0 50
rload rf_out 0 50

.control
set vce_max_v = 0
set vce_q2_max_v = 0
set vce_q1_max_v = 0
set vce_q1_min_v = 9
* Code 64 stands for the trimmed code that the fixture left applied
foreach setting 64 0 32 63
  set label = trimmed
  if $setting < 64
    set label = code_$setting
    let level5 = $logic_high * bit($setting, 5)
    let level4 = $logic_high * bit($setting, 4)
    let level3 = $logic_high * bit($setting, 3)
    let level2 = $logic_high * bit($setting, 2)
    let level1 = $logic_high * bit($setting, 1)
    let level0 = $logic_high * bit($setting, 0)
    alter vcode5 dc = level5
    alter vcode4 dc = level4
    alter vcode3 dc = level3
    alter vcode2 dc = level2
    alter vcode1 dc = level1
    alter vcode0 dc = level0
  end
  op

  * Every HBT: Q1 slices, cascode, replica slices, stack diodes
  let vce = vector(5)
  let vce[0] = v(xdut.xcore.casc) - v(xdut.emit)
  let vce[1] = v(xdut.col) - v(xdut.xcore.casc)
  let vce[2] = v(xdut.ibias) - v(xdut.xcore.remit)
  let vce[3] = v(xdut.xcore.stack1) - v(xdut.xcore.stack2)
  let vce[4] = v(xdut.xcore.stack2)
  let highest = vecmax(vce)
  echo "vce_$label = $&highest"
  let q1 = vce[0]
  let q2 = vce[1]
  echo "vce_q1_$label = $&q1"
  echo "vce_q2_$label = $&q2"
  if q2 > $vce_q2_max_v
    set vce_q2_max_v = "$&q2"
  end
  if q1 > $vce_q1_max_v
    set vce_q1_max_v = "$&q1"
  end
  if q1 < $vce_q1_min_v
    set vce_q1_min_v = "$&q1"
  end
  let worst = vecmax(vce)
  if worst > $vce_max_v
    set vce_max_v = "$&worst"
  end
end
echo "vce_max_v = $vce_max_v"
echo "vce_q2_max_v = $vce_q2_max_v"
echo "vce_q1_max_v = $vce_q1_max_v"
echo "vce_q1_min_v = $vce_q1_min_v"
.endc
.end
