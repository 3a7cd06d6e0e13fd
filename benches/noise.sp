finebias_lna noise figure at 5.9 GHz, trimmed bias (a .noise estimate)
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/nf_measure.inc

* What the ESD diodes at both pads cost: the same match with the diodes shrunk to nothing, the pads kept
.control
set nf_with_esd = "$&nf_db"
alter @d.xdut.xesd_in.xdvdd.diodevdd_2kv[area] = 1e-6
alter @d.xdut.xesd_in.xdvss.diodevss_2kv[area] = 1e-6
alter @d.xdut.xesd_out.xdvdd.diodevdd_2kv[area] = 1e-6
alter @d.xdut.xesd_out.xdvss.diodevss_2kv[area] = 1e-6
noise v(rf_out) vsource lin 1 5.9e9 5.9e9
let nf_without_esd_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
let esd_nf_cost_db = $nf_with_esd - nf_without_esd_db
echo "nf_without_esd_db = $&nf_without_esd_db"
echo "esd_nf_cost_db = $&esd_nf_cost_db"
.endc
.end
