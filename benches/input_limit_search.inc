* Search for the largest tone with every HBT at 1.5 V or less, shared by the input-limit benches
.save v(xdut.col) v(xdut.xcore.casc) v(xdut.emit) v(xdut.ibias) v(xdut.xcore.remit)
.save v(xdut.xcore.stack1) v(xdut.xcore.stack2) v(xdut.sense_latch) v(xdut.ref_latch) v(vdd_logic)
* Q2's emitter carries the collector currents of all eight Q1 slices, whose names the extraction does not keep
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.control
set num_threads=1
option noinit

* No tone
op
let core_quiet = -@q.xdut.xcore.xq2.qnpn13g2[ie]
set core_quiet = "$&core_quiet"
let core_quiet_ma = 1000 * core_quiet
echo "core_quiet_ma = $&core_quiet_ma"

* 40 ns of tone at a 4 ps step, 42 points a cycle, with the current averaged over the last 10 ns.
* That is long enough: in 300 ns runs at fast_cold and 2.7 V, at the levels found on the schematic
* core (-20 dBm stepped, -10 dBm ramped) and on the extracted one (-19.5 and -14 dBm), the 30 to
* 40 ns average was within 0.2% of the 290 to 300 ns one, and no VCE peak after 40 ns was above the
* first 40 ns' peak.
set stop = 40n
set window = 30n

* Search over a 0.5 dB grid from -25 to -5 dBm, counted in half-dB steps. The bounds start one step
* outside the range and are never run, so a result left on either of them is undecided.
set pass_step = -51
set fail_step = -9
set trials = 0
set broken = 0
set limit_peak = 0
set limit_core = 0
set fail_peak = 0
while $fail_step - $pass_step > 1
  let middle = floor(($pass_step + $fail_step) / 2)
  set middle = "$&middle"
  let level_dbm = $middle / 2
  set level = "$&level_dbm"
  * Each transient starts from a reset circuit, so no state of the coupled ground wires carries over.
  * The reset drops the alters, so the trimmed code goes back on first.
  reset
  let level5 = $logic_high * bit($code, 5)
  let level4 = $logic_high * bit($code, 4)
  let level3 = $logic_high * bit($code, 3)
  let level2 = $logic_high * bit($code, 2)
  let level1 = $logic_high * bit($code, 1)
  let level0 = $logic_high * bit($code, 0)
  alter vcode5 dc = level5
  alter vcode4 dc = level4
  alter vcode3 dc = level3
  alter vcode2 dc = level2
  alter vcode1 dc = level1
  alter vcode0 dc = level0
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter vlevel dc = amplitude
  tran 1p $stop 0 4p
  let trials = $trials + 1
  set trials = "$&trials"

  * A transient that stops early leaves the previous plot current, so it must not be read
  let finish = time[length(time) - 1]
  if finish < $stop - 1p
    echo "input_limit_failed: the transient at $level dBm stopped at $&finish s"
    set broken = 1
    break
  end

  * Every HBT: Q1 slices, cascode, replica slices, stack diodes
  let peak_q1 = vecmax(v(xdut.xcore.casc) - v(xdut.emit))
  let peak_q2 = vecmax(v(xdut.col) - v(xdut.xcore.casc))
  let peak_replica = vecmax(v(xdut.ibias) - v(xdut.xcore.remit))
  let peak_stack1 = vecmax(v(xdut.xcore.stack1) - v(xdut.xcore.stack2))
  let peak_stack2 = vecmax(v(xdut.xcore.stack2))
  let highest = max(max(max(peak_q1, peak_q2), max(peak_replica, peak_stack1)), peak_stack2)

  * Settled core current over the last 10 ns, exactly 59 cycles
  let core_wave = -@q.xdut.xcore.xq2.qnpn13g2[ie]
  meas tran core_settled avg core_wave from=$window to=$stop
  let shift = 100 * (core_settled / $core_quiet - 1)
  echo "trial at $level dBm: VCE peak $&highest V (Q1 $&peak_q1, Q2 $&peak_q2, replica $&peak_replica, stack $&peak_stack1 and $&peak_stack2), settled core $&core_settled A, shift $&shift %"

  if highest <= 1.5
    set pass_step = $middle
    set limit_peak = "$&highest"
    set limit_core = "$&core_settled"
  else
    set fail_step = $middle
    set fail_peak = "$&highest"
  end
end

echo "input_limit_trials = $trials"
if $broken = 0
  if $pass_step < -50
    echo "input_limit_undecided: -25 dBm already takes an HBT above 1.5 V ($fail_peak V)"
  else
    if $fail_step > -10
      echo "input_limit_undecided: -5 dBm still keeps every HBT at 1.5 V or less ($limit_peak V)"
    else
      let limit_dbm = $pass_step / 2
      let core_limit_ma = 1000 * $limit_core
      echo "input_limit_dbm = $&limit_dbm"
      echo "vce_at_limit_v = $limit_peak"
      echo "vce_above_limit_v = $fail_peak"
      echo "core_limit_ma = $&core_limit_ma"
    end
  end
end
.endc
