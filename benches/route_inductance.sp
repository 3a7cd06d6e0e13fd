finebias_lna RF rows with the drawn emitter routes at half and one and a half times their estimate
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* Vectors do not outlive the analysis's plot, so the estimates are kept as strings
let estimate = @l.xdut.lroute_emit[inductance]
set emit_estimate = "$&estimate"
let estimate = @l.xdut.lroute_degen[inductance]
set degen_estimate = "$&estimate"
* Each figure's suffix is the percentage of the estimate
foreach percent 50 100 150
  let emit_value = $percent / 100 * $emit_estimate
  let degen_value = $percent / 100 * $degen_estimate
  alter l.xdut.lroute_emit = $&emit_value
  alter l.xdut.lroute_degen = $&degen_value
  let route_nh = 1e9 * (@l.xdut.lroute_emit[inductance] + @l.xdut.lroute_degen[inductance])
  set label = $percent
  echo "route_nh_$label = $&route_nh"

  sp lin 16 5.85e9 5.925e9
  let s21_min = vecmin(db(s_2_1))
  let s11_max = vecmax(db(s_1_1))
  echo "s21_min_db_$label = $&s21_min"
  echo "s11_max_db_$label = $&s11_max"

  sp dec 60 1e8 2e10
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let rollett = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
  let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
  let k_min = vecmin(rollett)
  let mu_min = vecmin(mu)
  echo "k_min_$label = $&k_min"
  echo "mu_min_$label = $&mu_min"

  * The ports' z0 is noiseless, so port 1 is the 290 K source
  noise v(rf_out) vport1 lin 1 5.9e9 5.9e9
  let nf = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
  echo "nf_db_$label = $&nf"
end
.endc
.end
