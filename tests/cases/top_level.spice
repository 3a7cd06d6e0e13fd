* Top level for the model's reader: a bond wire taken out of Lb, routes in two units, a DAC route
.subckt finebias_lna vcc vdd_logic vss rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band
+ lb=2.4n le=0.15n lc=2.2n lroute_emit=0.04n lroute_degen=30p lb_bond=0.4n rroute_ref=5

xcore vcc vss base_in emit degen col ibias sense ref ref_tap lna_core
rroute_ref ref_dac ref {rroute_ref}
xesd_in vcc vss rf_in rf_esd
xlb rf_in base_in ind_q10 l={lb - lb_bond}
xle emit_port degen_port ind_q10 l={le}
xlc feed col ind_q10 l={lc}
lroute_emit emit emit_port {lroute_emit}
lroute_degen degen_port degen {lroute_degen}

cw_rf_in rf_in vss 33f
cw_base_in base_in vss 15f
.ends finebias_lna
