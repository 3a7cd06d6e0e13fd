strongarm_latch testbench: 1 mV decisions of alternating sign, kickback and rest current
.param vcm=0.2
.param vdiff=1m

vdd vdd_logic 0 {vdd_logic}
x1 vdd_logic 0 clk inp inn comp strongarm_latch
cload comp 0 10f

* strobe, first rising edge at 50 ns
vclk clk_src 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 100

* reference (2 kohm) and replica emitter (100 ohm), polarity flips 5 ns after each decision
vinp src_p 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} 55n 1n 1n 99n 200n)
vinn src_n 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} 55n 1n 1n 99n 200n)
rsrcp src_p inp 2k
rsrcn src_n inn 100

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 651n
let vdd = v(vdd_logic)[0]
let vhalf = 0.5*vdd
let vhigh = 0.9*vdd
let vlow = 0.1*vdd

* decisions at 150 ns (-), 250 ns (+), 350 ns (-), 450 ns (+), 550 ns (-)
meas tran dfall1 trig v(clk) val=$&vhalf rise=2 targ v(comp) val=$&vlow fall=1 td=150n
meas tran drise1 trig v(clk) val=$&vhalf rise=3 targ v(comp) val=$&vhigh rise=1 td=250n
meas tran dfall2 trig v(clk) val=$&vhalf rise=4 targ v(comp) val=$&vlow fall=1 td=350n
meas tran drise2 trig v(clk) val=$&vhalf rise=5 targ v(comp) val=$&vhigh rise=1 td=450n
meas tran dfall3 trig v(clk) val=$&vhalf rise=6 targ v(comp) val=$&vlow fall=1 td=550n
let delay = vecmax(dfall1) 
if drise1 > delay
  let delay = drise1
end
let ds = vector(5)
let ds[0] = dfall1
let ds[1] = drise1
let ds[2] = dfall2
let ds[3] = drise2
let ds[4] = dfall3
let latch_delay_ns = vecmax(ds)*1e9

* comp at 10 ns after the edge and just before the next one
let high_ok = 1
let low_ok = 1
foreach t 260n 349.5n 460n 549.5n
  meas tran c find v(comp) at=$t
  if c < vhigh
    let high_ok = 0
  end
end
foreach t 160n 249.5n 360n 449.5n 560n 649.5n
  meas tran c find v(comp) at=$t
  if c > vlow
    let low_ok = 0
  end
end

* kickback residual on the filtered inputs at each strobe
let kerr = v(x1.inp_f) - v(x1.inn_f) - v(src_p) + v(src_n)
let kick = 0
foreach t 150n 250n 350n 450n 550n 650n
  meas tran k find kerr at=$t
  if abs(k) > kick
    let kick = abs(k)
  end
end

* supply current in reset, whole half period and without the first 5 ns
let isupply = -i(vdd)
meas tran iidle avg isupply from=100n to=150n
meas tran istatic avg isupply from=105n to=150n

echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_comp_high_ok = $&high_ok"
echo "latch_comp_low_ok = $&low_ok"
let kick_mv = kick*1e3
echo "latch_kick_mv = $&kick_mv"
let idle_ua = iidle*1e6
let static_ua = istatic*1e6
echo "latch_idle_ua = $&idle_ua"
echo "latch_static_ua = $&static_ua"
.endc
.end
