* finebias_lna top level: core, load, trim DAC, latch, Lb and Le, wire loads
.subckt finebias_lna vcc vdd_logic gnd rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp
+ lb=2.5n le=0.25n

xcore vcc gnd base_in emit col ibias sense ref lna_core
xload vcc col rf_out gnd lna_load
xdac vcc vdd_logic gnd code0 code1 code2 code3 code4 code5 iref ref ibias trim_dac
xlatch vdd_logic gnd strobe ref sense comp strongarm_latch

* Input and emitter inductors, Q 10 models
* Lb 2.5 nH tunes out Q1's input capacitance at 5.9 GHz, inside the 3 nH noise budget.
* Le 0.25 nH sets the real part of the input match, with Lb's own loss.
xlb rf_in base_in ind_q10 l={lb}
xle emit gnd ind_q10 l={le}

* Wire loads between blocks, estimated
cw_rf_in rf_in gnd 40f
cw_base_in base_in gnd 15f
cw_emit emit gnd 15f
cw_col col gnd 15f
cw_rf_out rf_out gnd 40f
cw_ibias ibias gnd 20f
cw_sense sense gnd 15f
cw_ref ref gnd 15f
cw_strobe strobe gnd 5f
cw_comp comp gnd 5f
cw_code0 code0 gnd 5f
cw_code1 code1 gnd 5f
cw_code2 code2 gnd 5f
cw_code3 code3 gnd 5f
cw_code4 code4 gnd 5f
cw_code5 code5 gnd 5f
.ends finebias_lna
