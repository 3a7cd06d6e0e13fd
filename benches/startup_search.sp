finebias_lna power-up and bias trim with the SAR in d_cosim, ending after the search
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/startup_circuit.inc

xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna

* The mismatch samples read only the trim, so no tone is applied and the run stops after the
* trimmed current has been averaged
rsource rf_in 0 50
rload rf_out 0 50

.save v(done) v(enable) v(vdd_logic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.include $ROOT/benches/trim_result.inc
.end
