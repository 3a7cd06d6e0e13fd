finebias_lna core current when supply and temperature move after the trim, code held
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp finebias_lna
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
    let core = @q.xdut.xcore.xq1_0.qnpn13g2[ic] + @q.xdut.xcore.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xq1_7.qnpn13g2[ic]
    let error = 100 * (core / 2.5m - 1)
    echo "drift at $supply V and $temperature C: $&error %"

    * Avalanche in Q1 shows as its base current falling below five times the replica's
    let base_q1 = 1e6 * (@q.xdut.xcore.xq1_0.qnpn13g2[ib] + @q.xdut.xcore.xq1_1.qnpn13g2[ib] + @q.xdut.xcore.xq1_2.qnpn13g2[ib] + @q.xdut.xcore.xq1_3.qnpn13g2[ib] + @q.xdut.xcore.xq1_4.qnpn13g2[ib] + @q.xdut.xcore.xq1_5.qnpn13g2[ib] + @q.xdut.xcore.xq1_6.qnpn13g2[ib] + @q.xdut.xcore.xq1_7.qnpn13g2[ib])
    let base_replica = 5e6 * (@q.xdut.xcore.xqr_0.qnpn13g2[ib] + @q.xdut.xcore.xqr_1.qnpn13g2[ib] + @q.xdut.xcore.xqr_2.qnpn13g2[ib] + @q.xdut.xcore.xqr_3.qnpn13g2[ib] + @q.xdut.xcore.xqr_4.qnpn13g2[ib] + @q.xdut.xcore.xqr_5.qnpn13g2[ib] + @q.xdut.xcore.xqr_6.qnpn13g2[ib] + @q.xdut.xcore.xqr_7.qnpn13g2[ib])
    echo "base current at $supply V and $temperature C: Q1 $&base_q1 uA, five times the replica $&base_replica uA"
    if abs(error) > abs($drift_worst_pct)
      set drift_worst_pct = "$&error"
    end
  end
end
echo "drift_worst_pct = $drift_worst_pct"
.endc
.end
