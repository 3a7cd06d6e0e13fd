* Bench fixture shared by the RF and operating-point decks: supplies, reference, code drivers
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
iref 0 iref 100u
riref iref 0 10meg
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 100
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
vcode5 code5_src 0 0
rcode0 code0_src code0 100
rcode1 code1_src code1 100
rcode2 code2_src code2 100
rcode3 code3_src code3 100
rcode4 code4_src code4 100
rcode5 code5_src code5 100
ccomp comp 0 10f
vband band_src 0 0
rband band_src band 100

* Trim search on the operating point: keep a bit while the replica current is low.
* The seventh pass applies the final code, so later analyses run trimmed.
.control
set num_threads=1
define bit(code, n) floor(code / 2^n) - 2 * floor(code / 2^(n + 1))
op
let high = v(vdd_logic)
set logic_high = "$&high"
set code = 0
set weight = 32
repeat 7
  let trial = $code + $weight
  set trial = "$&trial"
  let level5 = $logic_high * bit(trial, 5)
  let level4 = $logic_high * bit(trial, 4)
  let level3 = $logic_high * bit(trial, 3)
  let level2 = $logic_high * bit(trial, 2)
  let level1 = $logic_high * bit(trial, 1)
  let level0 = $logic_high * bit(trial, 0)
  alter vcode5 dc = level5
  alter vcode4 dc = level4
  alter vcode3 dc = level3
  alter vcode2 dc = level2
  alter vcode1 dc = level1
  alter vcode0 dc = level0
  op
  if $weight > 0
    if v(xdut.sense_latch) < v(xdut.ref_latch)
      set code = $trial
    end
  end
  let half = floor($weight / 2)
  set weight = "$&half"
end
echo "trim_code = $code"
.endc
