* Board side of the start-up benches: supplies, reference, clock, reset, enable and the SAR
.param logic_threshold={vdd_logic/2}

* Supplies and reference ramp up together from a defined start
vcc vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})
vlogic vdd_logic 0 pwl(0 0 0.1u 0 1.1u {vdd_logic})
iref 0 iref pwl(0 0 0.1u 0 1.1u 100u)
riref iref 0 10meg

* Bench clock, reset and enable; enable is asynchronous to the clock
vclock clock_source 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n)
rclock clock_source clock 100
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 1.3u 0 1.301u {vdd_logic})
rreset reset_source rst_n 100
venable enable_source 0 pwl(0 0 1.623u 0 1.624u {vdd_logic})
renable enable_source enable 100
vband band_source 0 0
rband band_source band 100

* SAR in Icarus through d_cosim
ain [clock rst_n enable comp] [clock_d rst_n_d enable_d comp_d] input_bridge
.model input_bridge adc_bridge in_low={logic_threshold} in_high={logic_threshold} rise_delay=50p fall_delay=50p
asar [clock_d rst_n_d enable_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=100p
aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d]
+ [sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_strobe done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd_logic} out_undef={logic_threshold} t_rise=100p t_fall=100p

* SAR output drivers: kit buffers at the logic rail
xbuf0 code0 sar_code0 vdd_logic 0 sg13g2_buf_2
xbuf1 code1 sar_code1 vdd_logic 0 sg13g2_buf_2
xbuf2 code2 sar_code2 vdd_logic 0 sg13g2_buf_2
xbuf3 code3 sar_code3 vdd_logic 0 sg13g2_buf_2
xbuf4 code4 sar_code4 vdd_logic 0 sg13g2_buf_2
xbuf5 code5 sar_code5 vdd_logic 0 sg13g2_buf_2
xbufs strobe sar_strobe vdd_logic 0 sg13g2_buf_2
