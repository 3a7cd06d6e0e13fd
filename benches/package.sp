finebias_lna in its package: bond wires on every pin, S-parameters, NF and the ground wires' DC drops
.include $ROOT/spice/finebias_lna.spice
.include $ROOT/benches/package.inc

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
