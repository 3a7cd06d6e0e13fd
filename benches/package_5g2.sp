finebias_lna in its package in the 5.2 GHz band, band pin high: S-parameters and NF
.include $ROOT/spice/finebias_lna.spice
.include $ROOT/benches/package.inc

.control
alter vband dc = $logic_high

sp lin 21 5.15e9 5.25e9
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let package_5g2_s21_min_db = vecmin(s21)
let package_5g2_s11_max_db = vecmax(s11)
echo "package_5g2_s21_min_db = $&package_5g2_s21_min_db"
echo "package_5g2_s11_max_db = $&package_5g2_s11_max_db"

sp dec 60 1e8 2e10
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let package_5g2_k_min = vecmin(rollett)
let package_5g2_mu_min = vecmin(mu)
echo "package_5g2_k_min = $&package_5g2_k_min"
echo "package_5g2_mu_min = $&package_5g2_mu_min"

* The ports' z0 is noiseless, so port 1 is the 290 K source and port 2 the load
noise v(rf_out) vport1 lin 1 5.2e9 5.2e9
let package_5g2_nf_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "package_5g2_nf_db = $&package_5g2_nf_db"
.endc
.end
