trim_dac testbench: transfer, supply drift, power and settling

.option method=gear reltol=1e-4

* supplies and reference
Vvcc vcc 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Iref 0 iref 100u
XRREF ref 0 0 rppd w=1u l=7.51u m=1 b=0

* R_unit/8 probe at the reference voltage, for the temperature figure
Vprobe probe 0 0.2
XRPROBE probe 0 0 rppd w=1u l=27.59u m=1 b=0

* code drivers
* The DC sweeps step the code through vcode. The transient keeps vcode at 0 and
* drives each bit from its own pwl source with 0.2 ns edges, one code every 100 ns:
* 0 63 0 32 31 32 16 47 28
Vcode vcode 0 dc 0
Vt0 t0 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 400n 0 400.2n 1 500n 1 500.2n 0 700n 0 700.2n 1 800n 1 800.2n 0)
Vt1 t1 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 400n 0 400.2n 1 500n 1 500.2n 0 700n 0 700.2n 1 800n 1 800.2n 0)
Vt2 t2 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 400n 0 400.2n 1 500n 1 500.2n 0 700n 0 700.2n 1)
Vt3 t3 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 400n 0 400.2n 1 500n 1 500.2n 0 700n 0 700.2n 1)
Vt4 t4 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 400n 0 400.2n 1 500n 1 500.2n 0 600n 0 600.2n 1 700n 1 700.2n 0 800n 0 800.2n 1)
Vt5 t5 0 dc 0 pwl(0 0 100n 0 100.2n 1 200n 1 200.2n 0 300n 0 300.2n 1 400n 1 400.2n 0 500n 0 500.2n 1 600n 1 600.2n 0 700n 0 700.2n 1 800n 1 800.2n 0)
Bbit0 drive0 0 V = {vdd_logic} * min(1, floor(V(vcode) + 0.5) - 2 * floor((V(vcode) + 0.5) / 2) + V(t0))
Bbit1 drive1 0 V = {vdd_logic} * min(1, floor((V(vcode) + 0.5) / 2) - 2 * floor((V(vcode) + 0.5) / 4) + V(t1))
Bbit2 drive2 0 V = {vdd_logic} * min(1, floor((V(vcode) + 0.5) / 4) - 2 * floor((V(vcode) + 0.5) / 8) + V(t2))
Bbit3 drive3 0 V = {vdd_logic} * min(1, floor((V(vcode) + 0.5) / 8) - 2 * floor((V(vcode) + 0.5) / 16) + V(t3))
Bbit4 drive4 0 V = {vdd_logic} * min(1, floor((V(vcode) + 0.5) / 16) - 2 * floor((V(vcode) + 0.5) / 32) + V(t4))
Bbit5 drive5 0 V = {vdd_logic} * min(1, floor((V(vcode) + 0.5) / 32) - 2 * floor((V(vcode) + 0.5) / 64) + V(t5))
Rbit0 drive0 code0 100
Rbit1 drive1 code1 100
Rbit2 drive2 code2 100
Rbit3 drive3 code3 100
Rbit4 drive4 code4 100
Rbit5 drive5 code5 100

XDAC vcc vdd_logic 0 code0 code1 code2 code3 code4 code5 iref ref iout trim_dac

* replica diode load
Vout iout replica 0
XQ1 replica replica e1 0 npn13G2 Nx=1
XQ2 replica replica e2 0 npn13G2 Nx=1
XQ3 replica replica e3 0 npn13G2 Nx=1
XQ4 replica replica e4 0 npn13G2 Nx=1
XQ5 replica replica e5 0 npn13G2 Nx=1
XQ6 replica replica e6 0 npn13G2 Nx=1
XQ7 replica replica e7 0 npn13G2 Nx=1
XQ8 replica replica e8 0 npn13G2 Nx=1
XRE1 e1 0 0 rppd w=1u l=12.18u m=1 b=0
XRE2 e2 0 0 rppd w=1u l=12.18u m=1 b=0
XRE3 e3 0 0 rppd w=1u l=12.18u m=1 b=0
XRE4 e4 0 0 rppd w=1u l=12.18u m=1 b=0
XRE5 e5 0 0 rppd w=1u l=12.18u m=1 b=0
XRE6 e6 0 0 rppd w=1u l=12.18u m=1 b=0
XRE7 e7 0 0 rppd w=1u l=12.18u m=1 b=0
XRE8 e8 0 0 rppd w=1u l=12.18u m=1 b=0

.control
set num_threads=1
let inom = 0.474m

* transfer
dc vcode 0 63 1
let code_out = vout#branch
let supply = v(vcc)[0]
let supply_current = -vvcc#branch
let steps = code_out[1,63] - code_out[0,62]
let lsb = (code_out[63] - code_out[0]) / 63
let dnl = steps / lsb - 1
let line = code_out[0] + lsb * v(vcode)
let inl = (code_out - line) / lsb
let dac_lsb_pct = 100 * lsb / inom
let dac_step_min_ua = 1e6 * vecmin(steps)
let dac_dnl_min_lsb = vecmin(dnl)
let dac_dnl_max_lsb = vecmax(dnl)
let dac_inl_max_lsb = vecmax(abs(inl))
let dac_low_ratio = code_out[0] / inom
let dac_high_ratio = code_out[63] / inom
let dac_nom_code = (inom - code_out[0]) / lsb
let dac_span_low_pct = 100 * (1 - code_out[0] / code_out[32])
let dac_span_high_pct = 100 * (code_out[63] / code_out[32] - 1)
let dac_vcc_ma = 1e3 * (supply_current[63] - code_out[63])
let dac_power_mw = supply * dac_vcc_ma
let dac_replica_v_max = v(replica)[63]
let dac_ratio_norm = code_out[28] / (v(ref)[28] / (8 * v(probe)[28] / -vprobe#branch[28]))
let dac_sum_v_min = vecmin(v(xdac.sum))
echo "dac_lsb_pct = $&dac_lsb_pct"
echo "dac_step_min_ua = $&dac_step_min_ua"
echo "dac_dnl_min_lsb = $&dac_dnl_min_lsb"
echo "dac_dnl_max_lsb = $&dac_dnl_max_lsb"
echo "dac_inl_max_lsb = $&dac_inl_max_lsb"
echo "dac_low_ratio = $&dac_low_ratio"
echo "dac_high_ratio = $&dac_high_ratio"
echo "dac_nom_code = $&dac_nom_code"
echo "dac_span_low_pct = $&dac_span_low_pct"
echo "dac_span_high_pct = $&dac_span_high_pct"
echo "dac_vcc_ma = $&dac_vcc_ma"
echo "dac_power_mw = $&dac_power_mw"
echo "dac_replica_v_max = $&dac_replica_v_max"
echo "dac_ratio_norm = $&dac_ratio_norm"
echo "dac_sum_v_min = $&dac_sum_v_min"

* supply drift, code held
alter vcode dc = 0
dc vvcc 2.4 2.7 0.3
let drift = 100 * abs(vout#branch[1] - vout#branch[0]) / dc1.code_out[0]
alter vcode dc = 28
dc vvcc 2.4 2.7 0.3
let drift = 100 * abs(vout#branch[1] - vout#branch[0]) / dc1.code_out[28]
alter vcode dc = 63
dc vvcc 2.4 2.7 0.3
let drift = 100 * abs(vout#branch[1] - vout#branch[0]) / dc1.code_out[63]
let drifts = vector(3)
let drifts[0] = dc2.drift
let drifts[1] = dc3.drift
let drifts[2] = drift
let dac_supply_drift_pct = vecmax(drifts)
let drift_code0 = dc2.drift
let drift_code28 = dc3.drift
echo "dac_supply_drift_code0_pct = $&drift_code0"
echo "dac_supply_drift_code28_pct = $&drift_code28"
echo "dac_supply_drift_code63_pct = $&drift"
echo "dac_supply_drift_pct = $&dac_supply_drift_pct"
alter vcode dc = 0

* settling, 40 ns after each code change
tran 0.1n 900n
let error = vector(8)
meas tran settled1 find vout#branch at=140n
let error[0] = abs(settled1 - dc1.code_out[63]) / dc1.lsb
meas tran settled2 find vout#branch at=240n
let error[1] = abs(settled2 - dc1.code_out[0]) / dc1.lsb
meas tran settled3 find vout#branch at=340n
let error[2] = abs(settled3 - dc1.code_out[32]) / dc1.lsb
meas tran settled4 find vout#branch at=440n
let error[3] = abs(settled4 - dc1.code_out[31]) / dc1.lsb
meas tran settled5 find vout#branch at=540n
let error[4] = abs(settled5 - dc1.code_out[32]) / dc1.lsb
meas tran settled6 find vout#branch at=640n
let error[5] = abs(settled6 - dc1.code_out[16]) / dc1.lsb
meas tran settled7 find vout#branch at=740n
let error[6] = abs(settled7 - dc1.code_out[47]) / dc1.lsb
meas tran settled8 find vout#branch at=840n
let error[7] = abs(settled8 - dc1.code_out[28]) / dc1.lsb
let dac_settle_err_lsb = vecmax(error)
echo "dac_settle_err_lsb = $&dac_settle_err_lsb"
.endc
.end
