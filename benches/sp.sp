finebias_lna S-parameters at the trimmed bias
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 16 5.85e9 5.925e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s21_min_db = vecmin(s21)
let s11_max_db = vecmax(s11)
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"

* The other band's centre, as the selectivity of the band switch
sp lin 1 5.2e9 5.2e9
let s21_at_5g2_db = db(s_2_1)
echo "s21_at_5g2_db = $&s21_at_5g2_db"

* Stability from 0.1 to 20 GHz, 60 points a decade; the sweep is kept for the datasheet's plots
sp dec 60 1e8 2e10
set wr_singlescale
set wr_vecnames
wrdata sp_sweep.txt s_1_1 s_2_1 s_1_2 s_2_2
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let k_min = vecmin(rollett)
let mu_min = vecmin(mu)
echo "k_min = $&k_min"
echo "mu_min = $&mu_min"
.endc
.end
