* finebias_lna bonded in its package with the trim-search fixture and the RF ports at the board ends
.include $ROOT/benches/package_wires.inc
.include $ROOT/benches/fixture.inc
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
