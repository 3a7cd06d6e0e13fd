finebias_lna noise figure from 4 to 8 GHz, trimmed bias (a .noise estimate)
.include $ROOT/spice/finebias_lna.spice
xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna
.include $ROOT/benches/fixture.inc

* Source and load as in nf_measure.inc, noiseless so that F counts the DUT alone
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
set num_threads=1
noise v(rf_out) vsource lin 41 4e9 8e9
* The spectrum is the plot before the integrated one, whose number follows the fixture's op runs
setplot previous
let nf_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
set wr_singlescale
set wr_vecnames
wrdata nf_sweep.txt nf_db

* 100 MHz steps from 4 GHz, so point 19 is 5.9 GHz
let nf_5g9_db = nf_db[19]
echo "nf_5g9_db = $&nf_5g9_db"
.endc
.end
