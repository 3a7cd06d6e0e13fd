Trim SAR in d_cosim (Icarus) with a stand-in latch and replica

* Stimulus: 10 MHz clock with 0.2 ns edges, reset release, three enables
vclk clk_source 0 pulse(0 1.2 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 100
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 300n 0 310n 1.2)
ven enable 0 pwl(0 0 523n 0 524n 1.2 2.5u 1.2 2.501u 0 3537n 0 3538n 1.2
+ 5.5u 1.2 5.501u 0 6561n 0 6562n 1.2)

* Inputs to the digital domain
ain [clk rst_n enable] [clk_d rst_n_d enable_d] input_bridge
* Equal thresholds, so the bridge never passes through X: Icarus would count
* 0->X and X->1 as two rising edges of clk.
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* SAR
* The model path is relative to the folder ngspice runs in.
asar [clk_d rst_n_d enable_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["build/rtl/trim_sar_cosim.vvp"] delay=100p

aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 strobe done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* Replica current in uA (as volts), 2000 + 16 * code
bcode code 0 v = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / 1.2
bcurrent current 0 v = 2000 + 16 * v(code)

* Target steps between runs: expected codes 37, 12, 63
vtarget target 0 pwl(0 2600 2.8u 2600 2.81u 2200 5.8u 2200 5.81u 3100)

* Latch stand-in
* The comparison is transparent while strobe is high and held while it is low,
* as the NOR SR latch holds the StrongARM decision.
acompare [%vd(target current)] [low_d] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
alatch low_d strobe_d null null comp_d null decision
.model decision d_dlatch data_delay=5n enable_delay=5n set_delay=1n reset_delay=1n
+ ic=0 rise_delay=100p fall_delay=100p

.control
set num_threads=1
tran 1n 8.5u

meas tran code_reset find v(code) at=450n
meas tran settle_1 trig v(enable) val=0.6 rise=1 targ v(done) val=0.6 rise=1
meas tran settle_2 trig v(enable) val=0.6 rise=2 targ v(done) val=0.6 rise=2
meas tran settle_3 trig v(enable) val=0.6 rise=3 targ v(done) val=0.6 rise=3
meas tran code_1 find v(code) at=2.4u
meas tran code_2 find v(code) at=5.4u
meas tran code_3 find v(code) at=8.4u

let settle_us = 1e6 * max(max(settle_1, settle_2), settle_3)
let failures = (abs(code_reset - 32) gt 0.1) + (abs(code_1 - 37) gt 0.1) + (abs(code_2 - 12) gt 0.1) + (abs(code_3 - 63) gt 0.1) + (settle_us gt 2)
echo "code_reset = $&code_reset"
echo "code_2600ua = $&code_1"
echo "code_2200ua = $&code_2"
echo "code_3100ua = $&code_3"
echo "settle_us = $&settle_us"
echo "cosim_failures = $&failures"
.endc
.end
