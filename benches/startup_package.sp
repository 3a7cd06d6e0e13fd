finebias_lna power-up and bias trim in its package, with the supply and ground bounce during the search
.include $ROOT/spice/finebias_lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/startup_circuit.inc
.include $ROOT/benches/package_wires.inc

* The RF ports at the board ends of the RF wires, no tone
rsource rf_in 0 50
rload rf_out 0 50

.save v(done) v(enable) v(vdd_logic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save v(vcc_pin) v(vdd_logic_pin) v(vss_pin)
.save @q.xdut.xcore.xq2.qnpn13g2[ie]

.include $ROOT/benches/trim_result.inc

* Bounce at the pads from the enable to the end of the search
.control
let rail = v(vcc_pin) - v(vss_pin)
let logic_rail = v(vdd_logic_pin) - v(vss_pin)
meas tran vss_max max v(vss_pin) from=1.62u to=2.5u
meas tran vss_min min v(vss_pin) from=1.62u to=2.5u
meas tran rail_max max rail from=1.62u to=2.5u
meas tran rail_min min rail from=1.62u to=2.5u
meas tran logic_max max logic_rail from=1.62u to=2.5u
meas tran logic_min min logic_rail from=1.62u to=2.5u
let ground_bounce_mv = 1000 * (vss_max - vss_min)
let supply_bounce_mv = 1000 * (rail_max - rail_min)
let logic_bounce_mv = 1000 * (logic_max - logic_min)
echo "ground_bounce_mv = $&ground_bounce_mv"
echo "supply_bounce_mv = $&supply_bounce_mv"
echo "logic_bounce_mv = $&logic_bounce_mv"
.endc
.end
