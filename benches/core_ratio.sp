lna_core alone: core-to-replica current ratio and Q1's VCE
.include $ROOT/spice/ind_q10.spice
xcore vcc 0 in emit degen out ibias sense iref ref_tap lna_core

vcc vcc 0 {vdd}
ibias 0 ibias 0.5m
iref 0 iref 100u
rsource in 0 50
xle emit degen ind_q10 l=0.09n
vout load out 0
rload vcc load 100

.control
set num_threads=1
op
let core = i(vout)
let replica = 0.5m
let core_ratio = core / replica
let vce_q1 = v(xcore.casc) - v(emit)
echo "core_ratio = $&core_ratio"
echo "vce_q1_v = $&vce_q1"
.endc
.end
