* finebias_lna bonded in its package: bond wires on every pin but comp, the board ends named as the pins

* Bond wires, 0.5 nH and 0.1 ohm each, neighbouring ground downbonds coupled by 0.3
.param lwire=0.5n rwire=0.1 lgnd=0.5n kgnd=0.3 lrf=0.5n crail=1p route_scale=1

xdut vcc_pin vdd_logic_pin vss_pin rf_pad rf_out_pad iref_pin strobe_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin comp band_pin finebias_lna lb_bond={lrf} route_scale={route_scale}

* Board side: each pin behind its own wire
lvcc vcc vcc_w {lwire}
rvcc vcc_w vcc_pin {rwire}
llogic vdd_logic logic_w {lwire}
rlogic logic_w vdd_logic_pin {rwire}
liref iref iref_w {lwire}
riref_w iref_w iref_pin {rwire}
lstrobe strobe strobe_w {lwire}
rstrobe_w strobe_w strobe_pin {rwire}
lcode0 code0 code0_w {lwire}
rcode0_w code0_w code0_pin {rwire}
lcode1 code1 code1_w {lwire}
rcode1_w code1_w code1_pin {rwire}
lcode2 code2 code2_w {lwire}
rcode2_w code2_w code2_pin {rwire}
lcode3 code3 code3_w {lwire}
rcode3_w code3_w code3_pin {rwire}
lcode4 code4 code4_w {lwire}
rcode4_w code4_w code4_pin {rwire}
lcode5 code5 code5_w {lwire}
rcode5_w code5_w code5_pin {rwire}
lband band band_w {lwire}
rband_w band_w band_pin {rwire}

* Eight ground downbonds from the one vss pad row to the paddle (board ground)
lgnd1 vss_pin gnd1 {lgnd}
lgnd2 vss_pin gnd2 {lgnd}
lgnd3 vss_pin gnd3 {lgnd}
lgnd4 vss_pin gnd4 {lgnd}
lgnd5 vss_pin gnd5 {lgnd}
lgnd6 vss_pin gnd6 {lgnd}
lgnd7 vss_pin gnd7 {lgnd}
lgnd8 vss_pin gnd8 {lgnd}
rgnd1 gnd1 0 {rwire}
rgnd2 gnd2 0 {rwire}
rgnd3 gnd3 0 {rwire}
rgnd4 gnd4 0 {rwire}
rgnd5 gnd5 0 {rwire}
rgnd6 gnd6 0 {rwire}
rgnd7 gnd7 0 {rwire}
rgnd8 gnd8 0 {rwire}
kgnd12 lgnd1 lgnd2 {kgnd}
kgnd23 lgnd2 lgnd3 {kgnd}
kgnd34 lgnd3 lgnd4 {kgnd}
kgnd45 lgnd4 lgnd5 {kgnd}
kgnd56 lgnd5 lgnd6 {kgnd}
kgnd67 lgnd6 lgnd7 {kgnd}
kgnd78 lgnd7 lgnd8 {kgnd}

* The pad ring's vcc-to-vss rail clamp, estimated
crail vcc_pin vss_pin {crail}

* RF bond wires
lrf_in rf_in rf_in_w {lrf}
rrf_in rf_in_w rf_pad {rwire}
lrf_out rf_out_pad rf_out_w {lrf}
rrf_out rf_out_w rf_out {rwire}
