finebias_lna S-parameters in the 5.2 GHz band, band pin high, at the trimmed bias
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* The band with the switch off first, for the gain that the switch buys
sp lin 21 5.15e9 5.25e9
let s21_off = db(s_2_1)
let s21_5g2_off_min_db = vecmin(s21_off)
echo "s21_5g2_off_min_db = $&s21_5g2_off_min_db"
set off_min_db = "$&s21_5g2_off_min_db"

alter vband dc = $logic_high
sp lin 21 5.15e9 5.25e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s21_5g2_min_db = vecmin(s21)
let s11_5g2_max_db = vecmax(s11)
echo "s21_5g2_min_db = $&s21_5g2_min_db"
echo "s11_5g2_max_db = $&s11_5g2_max_db"
let band_switch_gain_db = s21_5g2_min_db - $off_min_db
echo "band_switch_gain_db = $&band_switch_gain_db"

* The other band's centre, as the selectivity of the band switch
sp lin 1 5.9e9 5.9e9
let s21_at_5g9_db = db(s_2_1)
echo "s21_at_5g9_db = $&s21_at_5g9_db"

* Stability from 0.1 to 20 GHz, 60 points a decade
sp dec 60 1e8 2e10
set wr_singlescale
set wr_vecnames
wrdata sp_5g2_sweep.txt s_1_1 s_2_1 s_1_2 s_2_2
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let k_5g2_min = vecmin(rollett)
let mu_5g2_min = vecmin(mu)
echo "k_5g2_min = $&k_5g2_min"
echo "mu_5g2_min = $&mu_5g2_min"
.endc
.end
