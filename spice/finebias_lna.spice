* finebias_lna top level: core, load, trim DAC, latch, Lb and Le, wire loads
.subckt finebias_lna vcc vdd_logic gnd rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp
+ lb=2.0n le=0.12n lroute_emit=0.031n lroute_degen=0.072n

xcore vcc gnd base_in emit degen col ibias sense ref lna_core
xload vcc col rf_out gnd lna_load
xdac vcc vdd_logic gnd code0 code1 code2 code3 code4 code5 iref ref ibias trim_dac
xlatch vdd_logic gnd strobe ref sense comp strongarm_latch

* Input and emitter inductors, Q 10 models
* Lb 2.0 nH tunes out the input capacitance of the extracted core at 5.9 GHz, inside the 3 nH noise budget.
* Le sets the real part of the input match, with Lb's own loss. The emitter
* loop is 0.223 nH, of which 0.103 nH are the drawn routes inside the core
* (estimated from the layout, because Magic extracts no inductance). They are
* named here, and the lumped Le is the rest.
xlb rf_in base_in ind_q10 l={lb}
xle emit_port degen_port ind_q10 l={le}
lroute_emit emit emit_port {lroute_emit}
lroute_degen degen_port degen {lroute_degen}

* Wire loads between blocks, estimated
cw_rf_in rf_in gnd 40f
cw_base_in base_in gnd 15f
cw_emit emit gnd 15f
cw_degen degen gnd 15f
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
