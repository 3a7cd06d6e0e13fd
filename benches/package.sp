finebias_lna in its package: bond wires on every pin, S-parameters, NF and the ground wires' DC drops
.include $ROOT/spice/finebias_lna.spice

* Bond wires, 0.5 nH and 0.1 ohm each, neighbouring ground downbonds coupled by 0.3
.param lwire=0.5n rwire=0.1 lgnd=0.5n kgnd=0.3 lrf=0.5n crail=1p

xdut vcc_pin vdd_logic_pin vss_pin rf_pad rf_out_pad iref_pin strobe_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin comp finebias_lna lb_bond={lrf}

* Board side: supplies, reference and code drivers of the fixture, each behind its own wire
.include $ROOT/benches/fixture.inc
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

* RF bond wires, the ports at their board ends
lrf_in rf_in rf_in_w {lrf}
rrf_in rf_in_w rf_pad {rwire}
lrf_out rf_out_pad rf_out_w {lrf}
rrf_out rf_out_w rf_out {rwire}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* The ground wires are in parallel, so each carries the same DC drop
op
let ground_drop_uv = 1e6 * v(vss_pin)
let ground_current_ma = 1e3 * (i(lgnd1) + i(lgnd2) + i(lgnd3) + i(lgnd4) + i(lgnd5) + i(lgnd6) + i(lgnd7) + i(lgnd8))
echo "ground_drop_uv = $&ground_drop_uv"
let ground_wire_nh = 1e9 * @lgnd1[inductance]
echo "ground_current_ma = $&ground_current_ma"
echo "ground_wire_nh = $&ground_wire_nh"

sp lin 16 5.85e9 5.925e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let package_s21_min_db = vecmin(s21)
let package_s11_max_db = vecmax(s11)
echo "package_s21_min_db = $&package_s21_min_db"
echo "package_s11_max_db = $&package_s11_max_db"

sp dec 60 1e8 2e10
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let package_k_min = vecmin(rollett)
let package_mu_min = vecmin(mu)
echo "package_k_min = $&package_k_min"
echo "package_mu_min = $&package_mu_min"

* The ports' z0 is noiseless, so port 1 is the 290 K source and port 2 the load
noise v(rf_out) vport1 lin 1 5.9e9 5.9e9
let package_nf_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "package_nf_db = $&package_nf_db"
.endc
.end
