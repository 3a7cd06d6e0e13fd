* finebias_lna top level: core, load, trim DAC, latch, ESD pads, Lb, Le and Lc, route estimates
.subckt finebias_lna vcc vdd_logic vss rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band
+ lb=2.6n le=0.09n lc=2.2n lroute_emit=0.058n lroute_degen=0.027n lb_bond=0
+ rroute_ref=6.4 rroute_ibias=14 rroute_tap=7.2 rroute_sense=6.7 route_scale=1

* One ground, vss, for every block. C_E and the RF decaps return on it, so the RF loop closes on
* chip, and the sense and reference resistors share R_E's ground, so the trim sees no wire drop.
* It leaves through paralleled downbonds (the datasheet gives their number).
xcore vcc vss base_in emit degen col ibias sense ref ref_tap lna_core
xload vcc vdd_logic band col feed rf_out vss lna_load
xdac vcc vdd_logic vss code0 code1 code2 code3 code4 code5 iref ref_dac ibias_dac trim_dac
xlatch vdd_logic vss strobe ref_latch sense_latch comp strongarm_latch

* Routes between the cells, from the floorplan's lengths (doc/floorplan.png) at 88 mohm/sq:
* ref 218 um of 3 um Metal3, ibias 318 um of 2 um Metal4, the Kelvin tap and sense 49 and 46 um
* of 0.6 um Metal3. The DAC's reference current crosses rroute_ref, which only moves the code that
* the search ends on. The latch reads R_ref through the core's Kelvin tap and the replica at its
* sense tap, and neither route carries current.
rroute_ref ref_dac ref {rroute_ref}
rroute_ibias ibias_dac ibias {rroute_ibias}
rroute_tap ref_tap ref_latch {rroute_tap}
rroute_sense sense sense_latch {rroute_sense}

* ESD at both RF pads
xesd_in vcc vss rf_in rf_esd
xesd_out vcc vss rf_out rf_esd

* Input, emitter and collector inductors, Q 10 models
* Lb 2.6 nH tunes out the input capacitance of the extracted core and the drawn input pad between
* the two bands, so S11 holds -10 dB over 5.15 to 5.925 GHz. It stays inside the 3 nH noise budget.
* In a package the input bond wire is part of Lb, and lb_bond takes it out of the lumped part.
* Lc sits between lna_load's feed and collector pins, where the band switch retunes it.
* The emitter loop is 0.175 nH. The drawn routes inside the core give 0.085 nH of it, estimated
* from the layout because Magic extracts no inductance, and lroute_emit counts 0.024 nH of
* coupling to the collector feed beside the emitter sheet. Le is the rest. It is smaller than
* the loop alone would ask, because the ground downbonds add to it in a package. route_scale
* spreads both route estimates for the crossings.
xlb rf_in base_in ind_q10 l={lb - lb_bond}
xle emit_port degen_port ind_q10 l={le}
lroute_emit emit emit_port {lroute_emit * route_scale}
lroute_degen degen_port degen {lroute_degen * route_scale}
xlc feed col ind_q10 l={lc}

* Wire loads between blocks, estimated. lna_load draws its out strip to the cell's edge (18 fF
* extracted), so rf_out keeps only the 60 um of 4 um TopMetal2 from there to the pad's exit.
cw_rf_in rf_in vss 40f
cw_base_in base_in vss 15f
cw_emit emit vss 15f
cw_degen degen vss 15f
cw_col col vss 15f
cw_rf_out rf_out vss 5f
cw_ibias ibias vss 20f
cw_sense sense vss 15f
cw_ref ref vss 15f
cw_strobe strobe vss 5f
cw_comp comp vss 5f
cw_code0 code0 vss 5f
cw_code1 code1 vss 5f
cw_code2 code2 vss 5f
cw_code3 code3 vss 5f
cw_code4 code4 vss 5f
cw_code5 code5 vss 5f
.ends finebias_lna
