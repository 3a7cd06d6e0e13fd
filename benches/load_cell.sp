lna_load alone: tank resonance at the collector and output return loss in both bands
.include $ROOT/spice/ind_q10.spice
xload vcc vdd_logic band in feed out 0 lna_load
xlc feed in ind_q10 l=2.2n

vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vband band 0 0

* Q2's 2.5 mA through the feed; the port is AC-coupled so that the sink is the only DC path
icore in 0 2.5m
cport drive in 1u
vport1 drive 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let high = v(vdd_logic)
set logic_high = "$&high"

* Peak of |Z| at the collector in 2 MHz steps, refined by a parabola through the top three points.
* Q2's collector is a current source, not 50 ohm, so the output return loss is taken with port 1
* left open, S22 + S12 S21 / (1 - S11).

* Low band, switch off
sp lin 2001 4e9 8e9
let zmag = mag(50 * (1 + s_1_1) / (1 - s_1_1))
let top = vecmax(zmag)
let at = 1
while zmag[at] < top
  let at = at + 1
end
let offset = 0.5 * (zmag[at - 1] - zmag[at + 1]) / (zmag[at - 1] - 2 * top + zmag[at + 1])
let resonance = (real(frequency[at]) + offset * 2e6) / 1e9
echo "resonance_low_ghz = $&resonance"
sp lin 16 5.85e9 5.925e9
let s22 = vecmax(db(s_2_2 + s_1_2 * s_2_1 / (1 - s_1_1)))
echo "s22_low_max_db = $&s22"

* 5.2 GHz band, switch on
alter vband dc = $logic_high
op
sp lin 2001 4e9 8e9
let zmag = mag(50 * (1 + s_1_1) / (1 - s_1_1))
let top = vecmax(zmag)
let at = 1
while zmag[at] < top
  let at = at + 1
end
let offset = 0.5 * (zmag[at - 1] - zmag[at + 1]) / (zmag[at - 1] - 2 * top + zmag[at + 1])
let resonance = (real(frequency[at]) + offset * 2e6) / 1e9
echo "resonance_high_ghz = $&resonance"
sp lin 21 5.15e9 5.25e9
let s22 = vecmax(db(s_2_2 + s_1_2 * s_2_1 / (1 - s_1_1)))
echo "s22_high_max_db = $&s22"
.endc
.end
