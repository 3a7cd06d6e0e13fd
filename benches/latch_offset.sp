strongarm_latch input offset, by bisection of a DC differential input
.param vcm=0.2
x1 vdd_logic 0 clk inp inn comp strongarm_latch
vdd vdd_logic 0 {vdd_logic}
cload comp 0 10f

* strobe at 10 MHz; the third decision, at 250 ns, is read
vclk clk_src 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 100

* reference through 2 kohm, replica emitter through 100 ohm
vinp src_p 0 dc {vcm}
vinn src_n 0 dc {vcm}
rsrcp src_p inp 2k
rsrcn src_n inn 100

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.control
set num_threads=1
set low = -8e-3
set high = 8e-3

* Ten halvings of +-8 mV leave 16 uV
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let positive = 0.2 + middle / 2
  let negative = 0.2 - middle / 2
  alter vinp dc = positive
  alter vinn dc = negative
  tran 50p 261n
  meas tran decision find v(comp) at=260n
  let half = vecmax(v(vdd_logic)) / 2
  if decision > half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let latch_offset_mv = ($low + $high) / 2 * 1e3
echo "latch_offset_mv = $&latch_offset_mv"
.endc
.end
