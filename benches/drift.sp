finebias_lna core current when supply and temperature move after the trim, code held
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
rsource rf_in 0 50
rload rf_out 0 50

.control
set drift_worst_pct = 0
foreach supply 2.4 2.7
  foreach temperature -40 105
    alter vcc dc = $supply
    option temp = $temperature
    op
    let core = -@q.xdut.xcore.xq2.qnpn13g2[ie]
    let error = 100 * (core / 2.5m - 1)
    echo "drift at $supply V and $temperature C: $&error %"
    if abs(error) > abs($drift_worst_pct)
      set drift_worst_pct = "$&error"
    end

    * Avalanche in Q1 shows as less base current, so a smaller drop across R_iso than across R_comp (5 R_iso)
    let drop_iso = 1000 * (v(xdut.ibias) - v(xdut.xcore.base))
    let drop_comp = 1000 * (v(xdut.ibias) - v(xdut.xcore.rbase))
    echo "base drops at $supply V and $temperature C: Q1 through R_iso $&drop_iso mV, replica through R_comp $&drop_comp mV"
  end
end
echo "drift_worst_pct = $drift_worst_pct"
.endc
.end
