Design notes
============

Failures met while building the first cut, each with its cause and fix.

DAC reference from the supply
-----------------------------

Cause: with the DAC reference taken from vcc through an rppd, the trimmed core
current follows (vcc - VGS)/R after the trim, about 19% from 2.4 to 2.7 V by hand calculation with VGS near 0.8 V.
Fix: the DAC mirrors the bench reference current. Its NMOS diode has its
source on R_ref, and each sink has its own rppd at the same voltage, so the
sink currents are set by rppd ratios. The drift bench holds the code and moves
supply and temperature after the trim.

Weak code switches
------------------

Cause: an hv NMOS switch under each sink resistor, driven from the 1.08 V
logic rail, measured 145 ohm at tt and 290 ohm at slow_hot, which cost 4 to 8%
of DAC gain and 7% of temperature drift (exploratory runs of the rejected cut,
outside the repository). Fix: level shifters to vcc and current
steering at the sink drains. A plain cross-coupled shifter then kicked the
shared gate line by 100 mV (2.7 LSB of settling error, again in exploratory
runs outside the repository), so the steering pair is
driven make-before-break. The dac bench now reads at most 0.25 LSB of error
40 ns after a code change, at slow_hot.

Untrimmed current off centre
----------------------------

Cause: the DAC's nominal current was first set for 0.55 mA, while the replica
and both base currents need about 0.50 mA, so the start-up bench at tt trimmed
to code 20 and read the mid-scale current 15% high. Fix: I_NOM of 0.474 mA puts the tt target at
code 32, which leaves the range symmetric for the corners. The start-up bench
at tt now ends at code 32.

Stability factor mu at 1.00003
------------------------------

Cause: below the band the output sees Lc as a short behind the series match
capacitor, so the magnitude of S22 tends to 1 and mu, close to its inverse there, sat 3e-5 above
its limit at 0.1 GHz in the sp bench at tt. Fix: a 1.5 kohm rppd from the output to ground gives the
output some loss below the band, for 0.1 dB of gain (S21 at tt from 16.14 to
16.02 dB in the sp bench). The sp bench then reads
mu_min of 1.068 at tt and at least 1.061 at every corner.

Cascode-base divider
--------------------

Cause: a 1:1 divider over two diode drops put Q1's collector at about vcc/2 -
0.07 V, so the op bench at tt read VCE1 of 0.92 V and VCE2 of 1.43 V at 2.7 V. A 0.68 ratio then moved
the peak to Q1 at code 0, 1.41 V at fast_hot and 2.7 V, because the collector
followed vcc too steeply. Fix: a 0.62 ratio (6.1 and 9.9 kohm). The highest VCE
over codes, corners and both supply ends is 1.34 V, and VCE1 at the trimmed
code is 0.98 V at slow_cold and 2.4 V.

NF penalty of the chosen Nx
---------------------------

Cause: the first sweep tuned the source with Bs = Bopt and Gs = 20 mS, which is
not what Lb does, and the nx_sweep bench read a penalty of 0.62 dB at tt. Fix: the reactance is tuned out
in series, Zs = 50 + jXopt, as the input inductor does. The penalty is then
0.048 dB.

SAR clocked twice per edge
--------------------------

Cause: an adc_bridge with in_low below in_high passes each clock edge through X,
and Icarus counts 0 to X and X to 1 as two rising edges. In benches/sar_cosim.sp
the search finished in 0.43 us with wrong codes. Fix: equal thresholds at half the logic rail.

ngspice control language
------------------------

Cause: a vector made with let belongs to the plot that is current, so after
the next op the trim search lost its code and trial. Fix: the search keeps its
state in control variables. A .meas inside .control cannot read a .param either,
so thresholds are passed through variables, and the noise plot's number depends
on how many analyses ran before it, so the NF is read from the current plot.

Latch offset
------------

Cause: in a plain PMOS-input StrongARM at a 0.2 V input level and a 1.08 V
rail, the input pair dropped into triode before the latch engaged, so the
latch devices' mismatch reached the input almost undivided (a 10 mV shift on
one latch NMOS moved the offset by 8.6 mV), and one sample already read
1.9 mV (exploratory runs of the rejected cut, outside the repository). Fix: the
PMOS pair integrates onto two nodes held low in reset, and those drive the
inputs of an NMOS StrongARM precharged high, so the latch's own mismatch is
divided by the preamplifier's gain of about 7. The latch_offset bench puts the
offset sigma at 0.71 mV over 20 mismatch samples at tt (schematic). Inverters after the latch make its outputs low
in reset, so the NOR SR latch still holds comp.

Latch kickback
--------------

Cause: the reference side settles through 3 kohm and 5 pF (15 ns), so the pair's
-22 mV kick at reset left 1 mV of differential error at the next decision
(benches/latch.sp before the fix).
Fix: PMOS dummies with source and drain on NOR(dp, dn) turn on at reset and off
after the decision, so their charge cancels the pair's. At 36 um the latch
bench reads a residue of 0.02 mV at tt and at most 0.057 mV at fast_hot.

Latch hysteresis
----------------

Cause: a NOR input loaded the two latch nodes differently depending on the held
state, which gave about 1 mV of hysteresis that moved with the time step. Fix:
an inverter on each latch node before the SR latch.

Failures met while repairing the first cut for layout and large signals.

Le left on ground after the emitter reorder
-------------------------------------------

Cause: when the emitter return was reordered (Q1's emitters, then Le, then
R_E and C_E to gnd), the top level kept its old ``xle emit gnd`` line, so
R_E was bypassed and the op bench at tt read VCE1 of 0.12 V at the trimmed
code. Fix: Le now runs from ``emit`` to ``degen`` through the two named route
inductors, and the op bench prints VCE1 and VCE2 apart at every code.

Input match detuned by the extracted core
-----------------------------------------

Cause: the extracted core put about 60 fF on Q1's base (base to emit and base
to gnd, against the 15 fF estimate of the schematic), which detuned the input
match. With the schematic's Lb of 2.5 nH the sp bench read S21 of 13.33 dB and
S11 of -11.0 dB at slow_hot. Deleting those two capacitors in a copy of the
run brought 14.07 dB and -15.4 dB, which located the loss. Fix: Lb 2.0 nH and
the lumped Le 0.12 nH (a sweep of both on copies of the sp deck at slow_hot,
fast_cold and tt), and the rsil de-Q from 100 to 115 um, for 0.3 to 0.5 dB more
gain with K still above 19. The sp bench then reads S21 of 14.24 dB and S11
of -13.7 dB at slow_hot.

Probes lost in the extraction
-----------------------------

Cause: the extracted netlist keeps a device's schematic name only where it is
alone on its nets, so the eight Q1 slices and the eight replica slices came
out as X44 to X59. The start-up and drift benches, which summed the Q1
slices' collector currents, and the Nx sweep, which found Q1 by its instance
names, gave no value. Fix: the benches take the core current from Q2's
emitter, which carries all of Q1's collector current, and compare the drops
across R_iso and R_comp in place of the base currents, and the Nx sweep finds
Q1 by its emitter on the emit port.

Layout rules in the core's own configuration
--------------------------------------------

Cause: in signoff/lna_core.toml (kind analog) a command bench must name a cell
and read $SIGNOFF_NETLIST, which a script that reads the GDS has no use for,
so signoff refused the kit-rule figures there. Fix: the kit_rules bench sits in
signoff/finebias_lna.toml with no corner, like the logic bench, and reads the
GDS that `make layout` builds.

Q1 avalanche at 2.7 V
---------------------

Cause: with the cascode-base ratio at 0.65 and 100 ohm in Lc's feed, Q1 sat at
1.27 V at fast_hot and 2.7 V. Its avalanche current raised the core current
against the replica, whose collector sits near its base. A scratch bench of
trim codes around the crossing (the RF benches' fixture, schematic) read a
core-to-replica ratio of 5.066 at fast_hot against 5.009 at tt, and put the
comparator crossing 1.77% above target at fast_hot, against the half LSB
(0.6%) that the SAR's truncation asks for. Halving R_iso and R_comp only
brought the ratio to 5.051, because most of the error is collector
multiplication and not the base-current drop. A 0.57 ratio and 120 ohm in the
feed put VCE1 at 1.17 V there and the crossing at +1.09%, and the start-up
bench read a trimmed mean of +0.18% over 20 mismatch samples at fast_hot on
the schematic. With the extracted core the same circuit read a crossing of
+1.31% and a mean of +1.29% at fast_hot. Fix: a 0.52 ratio (7.7 and
8.3 kohm) and 150 ohm in the feed, which puts VCE1 at 1.10 V at fast_hot and
2.7 V and 0.90 V at slow_cold and 2.4 V (op bench, extracted core), and moves
the fast_hot crossing 0.2% lower.

Trim centre on the extracted core
---------------------------------

Cause: with the extracted core the comparator crossings (scratch bench of the
codes around the trim, fixture search) sat at +0.54% to +1.31% over the five
corners, against the +0.6% that the truncating SAR asks for, so every trimmed
error leaned high. Part of the shift is the drawn metal, which the
capacitance-only extraction leaves out: RRET is sized so that the replica's
return, with its metal, is five times the core's, so the simulated replica
return is about 1 ohm heavier than five times the core's and the simulated
core current reads about 0.2% above the drawn part's. R_half from 12.7 to
8 ohm put the nominal crossings at +0.30% to +0.89%, centred on +0.6%, but
the 20 mismatch samples of the start-up bench still read a trimmed mean of
+0.69% at fast_hot (-0.02% at tt), about 0.4% above what the nominal crossing
predicts there. Fix: R_half of 3.3 ohm (rppd 60 by 0.5 um), centred on the
mismatch runs. The trimmed means are then -0.19% at tt and +0.35% at fast_hot
(start-up bench, extracted core, 20 samples each).

The row core_current_mismatch_mean took three runs on the extracted core:
+1.29% at fast_hot with a 0.57 ratio, 120 ohm and 12.7 ohm; +0.69% with a
0.52 ratio, 150 ohm and 8 ohm; +0.35% with 3.3 ohm.

The same row failed again once the IP gained its pads: the sign-off run
with the ESD cells, R_damp and the 0.09 nH Le read trimmed means of -0.67%
at tt and -0.14% at fast_hot, while the nominal trimmed errors at the five
corners had not moved (-1.00% to +0.44%). The new devices change the order
in which the fixed seeds draw the mismatch of each device, so the 20 samples
are a new draw, and their mean fell by 0.5% at both corners together
because the two corners share the seeds. A mean of 20 truncated samples
moves by that much from draw to draw. Taking the corners and both sets of
samples together, the trim sat about 0.4% low. Fix: R_half of 11.1 ohm
(rppd 18 by 0.5 um), 0.39% more R_ref, which gave -0.35% at tt and +0.11%
at fast_hot (start-up bench, extracted core, 20 samples each). That is a
fourth setting of the same row.

Q2 at code 0
------------

The feed resistor makes Q2's VCE follow the current. At the trimmed codes Q2
stays at 1.05 V or less at 2.7 V at every corner, but at code 0 (0.65 of the
nominal current) it reaches 1.16 V at fast_hot and 2.7 V in the op bench
(extracted core), above the 1.10 V that keeps the -20 dBm tone's peak under
1.5 V. The cascode base is fed from vcc, so the feed resistor moves Q2 alone.
With the 0.52 ratio, 135 ohm left Q2 at 1.18 V at code 0 and 150 ohm brings it
to 1.16 V. About 185 ohm would meet 1.10 V, but Q2 would then sit near 0.6 V at slow_cold,
2.4 V and code 63. We kept 150 ohm, because the search never parks at code 0
while a signal is present, and a -20 dBm tone held at code 0 peaks at 1.43 V
at fast_cold and 2.7 V, against 1.38 V at the trimmed code 30 (a fixed-code
transient built on the sp bench's deck, extracted core, run once outside CI). The vce_op row (1.5 V at every code) holds with 1.21 V at worst.

Emitter port of the model at the wrong bias
-------------------------------------------

Cause: the model's first three-port of the core put an S-parameter port
across emit and degen. ngspice keeps a port's z0 in series with its source at
DC as well, so 50 ohm sat in the emitter return, the core ran at 0.83 mA in
place of 2.48 mA, and the model's S21 at tt read 13.4 dB against 15.5 dB on the
whole circuit. Fix: the port is coupled through 1 F, and the emitter current
returns through 1 mH with Le's loss resistance. That branch lies across port 3
alone, so the bench takes its admittance out of Y33. The model's S21 and the
core's noise parameters then agree with a direct run and with the extractor
to four digits.

Tone amplitudes from a window that ends on its first sample
-----------------------------------------------------------

Cause: the direct DFT first weighted its samples with the plain gradient of
time, which counts both ends of the window in full. A window that closes on
its first sample then leaked about 5 uV into every bin, three times the IM3 of
the test's known cubic. Fix: trapezoid weights, with the end samples at half
weight. The cubic's intercept now comes back within 0.1%.

IIP3 below the stretch row at fast_cold
---------------------------------------

Cause: the model puts IIP3 at -12.07 dBm at tt and -13.83 dBm at fast_cold,
where gm is highest and the input match's voltage gain largest, against the
stretch row's -12 dBm. Three attempts with the model's what-if option
(``--set le=...``, the RF part only, tt and fast_cold) raised the external Le:

.. list-table::
   :header-rows: 1

   * - Le
     - IIP3 at fast_cold
     - IIP3 at tt
     - S21 at tt
     - S11 at fast_cold
     - NF at tt
   * - 0.12 nH (as built)
     - -13.83 dBm
     - -12.07 dBm
     - 15.50 dB
     - -15.8 dB
     - 1.59 dB
   * - 0.20 nH
     - -12.31 dBm
     - -10.86 dBm
     - 14.50 dB
     - -13.0 dB
     - 1.63 dB
   * - 0.30 nH
     - -10.45 dBm
     - -9.41 dBm
     - 13.37 dB
     - -10.0 dB
     - 1.69 dB
   * - 0.40 nH
     - -8.64 dBm
     - -8.00 dBm
     - 12.35 dB
     - -8.1 dB
     - 1.76 dB

The row is met at about 0.25 nH, but each step costs about 1 dB of S21, which
leaves slow_hot near the 12 dB limit, and Le's Q-10 loss grows with it. RRET
in the drawn core matches 0.445 ohm of Le loss, and 0.93 ohm at 0.25 nH would
move the trimmed current by about -0.5%, which the mismatch-mean row (0.5%)
cannot absorb without redrawing the core. Fix: none. Le stays at 0.12 nH, and
the stretch row is printed as missed, with these records beside it.

These figures came from one two-tone level of -30 dBm. Since the package
the model fits IIP3 over -45 and -40 dBm, where the IM3 slope is 3, and Le
is 0.09 nH with the ground downbonds adding about 0.095 nH to the emitter
loop. The sign-off run of the package reads -14.92 dBm at fast_cold,
-13.09 dBm at tt, -13.10 dBm at slow_cold, -12.64 dBm at fast_hot and
-11.08 dBm at slow_hot (model). The table above is kept as the record of
the three attempts. The row stays in signoff/pending.

Ground ports named gnd
----------------------

Cause: every cell named its ground port gnd, which ngspice joins to node 0
even as a subcircuit port. Any impedance that a testbench put between the
IP's ground pin and node 0 was shorted, so no bench could see a package.
Fix: the ground is vss in every cell, in the extracted core's pins, in the
top level and in the layout labels. The testbenches alone use node 0. The
package bench prints the DC drop across its ground downbonds (43 to 44 uV at
the five corners, sign-off run, extracted core), and the planted fault top_ground_named_gnd, a top level
written with gnd, brings it to 0.

The ground in a package
-----------------------

Cause: with the ground renamed and one bond wire on it, the output's return
current flowed through the input loop's ground, and K fell below 1 (0.51 at
tt with 0.3 nH, review case 28, a copy of the sp deck, extracted core). Which current takes which wire was worked out before the
fix was chosen.

- The collector's signal current circulates on chip. It leaves Q1's emitters
  through Le into C_E, crosses vss to the feed decap at Lc's cold end, and
  returns through Lc and Q2. No wire carries it, as long as C_E and the
  decaps share one ground.
- The input current comes from the board through the input bond wire and
  Lb, and returns from vss to the board through the ground downbonds.
- The current delivered to the load leaves through the output bond wire and
  comes back through the same downbonds. Their inductance is therefore common
  to the input loop and to about half of the collector current, so it acts
  as series feedback, like a part of Le.
- The supply decap C_VCC (25 pF) and the vcc and ground wires form a series
  loop near 1.3 GHz. With only metal in it, its Q is about 30.

Fix: one RF ground, vss, for C_E's bottom plates, the feed, cascode-base and
supply decaps and every other return, leaving through eight paralleled
downbonds. Eight wires of 0.5 nH with a coupling of 0.3 between neighbours
add about 0.5 (1 + 0.6 - 0.6/8) / 8 = 0.095 nH to the emitter loop, so the
lumped Le went from 0.12 to 0.09 nH. A sweep of Le on copies of the sp, noise
and package decks at the five corners (extracted core) read, at slow_hot in
the package, S21 of 12.81 dB and K 1.41 with 0.12 nH, 12.97 dB and 1.37 with
0.10 nH, and 13.14 dB and 1.33 with 0.08 nH. 0.09 nH was taken, which gives
13.05 dB and K 1.35 there. RRET followed Le's smaller loss resistance (from
3.26 to 2.70 ohm), so the replica's return stays five times the core's.

RDAMP (rppd 30 by 0.5 um, about 6.7 ohm with its heads, near sqrt(L/C) of
4.9 ohm) sits in series with C_VCC. At 0.5 nH a wire it changes no row,
because the RF loop closes on chip. It matters as the wires get longer.
Without it, K fell to -0.72 at fast_cold with 0.6 nH a wire (a copy of the
package deck). With it, K and mu hold above 1 at 0.5 nH a
wire in both bands (the package rows of the sign-off run of f4025a7, every
cell extracted). The largest ground inductance and the sweep behind it are in
the datasheet's section Package.

Input match with the ESD diodes
-------------------------------

Cause: the ESD diodes and the pad metal put about 100 fF on rf_in, and with
Lb and Le unchanged the sp bench's S11 at fast_hot moved from -13.0 to
-10.5 dB (one sp run at fast_hot, extracted core). Fix: none needed for the rows, so the match was set for the package,
where the input bond wire is part of Lb. Lb of 1.9, 2.0 and 2.1 nH gave S11 at
fast_hot of -8.9, -9.9 and -10.9 dB without the package and S21 at slow_hot of
13.08, 13.05 and 13.02 dB with it (copies of the sp and package decks, extracted
core). 2.0 nH was kept. The ESD costs 0.036 dB of
NF at tt and 0.026 dB at slow_hot (the noise bench's esd_nf_cost_db in the
sign-off run, extracted core, which
shrinks the diodes and the pad metal at the same match).

Q2's peak with the pads and the smaller Le
------------------------------------------

Cause: with the ESD diodes and pad metal on rf_out, R_damp, the new route
figures and Le at 0.09 nH, the start-up bench's peak VCE at fast_cold rose
from 1.38 to 1.46 V (extracted core, row vce_startup, limit 1.5 V). A copy of
the bench with Le back at 0.12 nH read 1.43 V, so about 0.05 V comes from the
output pad's capacitance, which raises the impedance the match presents at
the collector, and 0.03 V from the extra gain. Larger series match
capacitors (16 and 18 um square in place of 14 um) moved the tank down in
frequency, raising S21 at fast_cold by 0.8 dB and lowering it at slow_hot by
up to 0.4 dB (copies of the sp deck), so they would raise the swing where it
is already highest. Fix: none. The row is met with 40 mV to spare, and the
input-limit record gives the level at which each corner reaches 1.5 V.

A mended operating point read as a failure
------------------------------------------

Cause: with R_half at 11.1 ohm, one of the 64 operating points of the model
testbench's code-transfer deck at tt needed ngspice's last rung: dynamic and
true gmin stepping failed and source stepping then completed. The model's
log reader voided every run with a line saying that a stepping failed, so
the model rows at tt gave no value in the sign-off run. Fix: the reader
(finebias/spice.py) follows each ladder of steppings, and a failed rung
counts as mended only when a later rung of the same ladder completes. A
failed source stepping, or a ladder that ends without a completed rung,
still voids the run (tests/test_spice_log.py).


S11 in the 5.2 GHz band
-----------------------

Cause: the input match with Lb at 2.0 nH has its S11 minimum at 6.1 to
6.8 GHz, above the main band, so over 5.15 to 5.25 GHz S11 read -6.45 dB at
fast_hot and -7.79 dB at fast_cold with the band pin high, past the -8 dB
limit (sp_5g2 on the extracted core). The band switch sits on the collector
and moves S11 by less than 0.07 dB. Fix: Lb at 2.5 nH centres the input match
between the bands, and S11 is -10.0 dB or less over both bands at every
corner, with no switched element at the input. It costs Lb's larger Q-10
loss: NF at 5.9 GHz rose from 1.61 to 1.78 dB at tt and from 2.36 to 2.61 dB
at slow_hot, and S21 at slow_hot fell from 14.80 to 14.47 dB (copies of the
sp and noise decks with Lb swept over 2.0, 2.2, 2.4, 2.5 and 2.6 nH).

Band switch drain past the kit's drain-body limit
-------------------------------------------------

Cause: the off switch's drain was first held at vdd_logic through 41 kohm
from the shifter's complement. With the collector's swing on top it peaked at
1.68 V at fast_cold in the band_switch bench, past the 1.6 V drain-body limit
that the kit's hv NMOS model carries. Holding it at vcc, as first planned,
would have been further out. Fix: two 200 kohm rppd divide the complement, so
the off drain sits at half of vdd_logic. Its peak is now 0.96 V, the junction
is forward-biased by 0.23 V at most at a band flip, and the divider draws
about 3 uA from vdd_logic in the 5.9 GHz band only.

A band switch that does nothing passes the gain row
---------------------------------------------------

Cause: the rsil across Lc makes the tank so broad that the 5.2 GHz band
holds 12 dB without any switch (13.2 dB at fast_hot, 13.8 dB at slow_hot).
Copies of the sp_5g2 deck with the switch's gate on the unshifted band pin,
or with the switch ten times too narrow (28 um), still read 14.40 and
13.24 dB at slow_hot, so no 12 dB row could catch a dead switch. Fix: the
sp_5g2 bench also runs the 5.2 GHz band with the pin low and prints the gain
that the switch buys, and the row band_switch_gain holds it above 0 dB
(0.28 dB at slow_hot, 1.11 dB at fast_hot). The planted fault with the gate
on the unshifted pin reads -0.35 dB at slow_hot.

IIP3 in both bands
------------------

Cause: the second-order product at the tone spacing mixes back into the
third through R_E parallel C_E, about 29 ohm at 50 MHz, so the model's IIP3
stays at -14.92 dBm at fast_cold in the 5.9 GHz band, and the 5.2 GHz band
reads lower still (-14.12 dBm at tt against -13.11 dBm at 5.9 GHz, model
runs of the first cut of the switch). Three attempts were run on copies of
the model's two-tone deck (extracted core, tones 50 MHz apart at -45 and
-40 dBm, fast_cold):

.. list-table::
   :header-rows: 1

   * - Attempt
     - IIP3 at fast_cold
     - Cost
   * - C_E raised to 808 pF
     - -12.63 dBm
     - 0.47 mm² more cmim, and still short
   * - 1 nF through 2 ohm from degen, as an sg13_hv NMOS in inversion with
       its gate on vcc
     - -11.36 dBm (ideal capacitor)
     - about 0.23 mm² at 4.4 fF/um², and vcc ripple from 10 MHz up reaches
       Q1's emitter almost whole
   * - degen on a pin through 2 ohm, a 0.5 nH wire and a board capacitor
     - -7.46 dBm at 10 nF, -8.37 at 4.7 nF, -9.64 at 2.2 nF; -9.81 dBm at
       10 nF with 10 MHz spacing
     - a pad, a wire and a board part, and review cases 44 to 48: a 2 kV zap
       on the pin reverse-biases Q1's emitter-base junction by about 12.6 V
       (9.7 V with a forward clamp to vss), and a bonded pin left open takes
       S21 to 11.29 dB at the thinnest package crossing

No capacitor can sit on chip from degen to vss, because degen rests near
0.23 V, below any MOS threshold. Fix: none. The IP keeps R_E parallel C_E,
and the stretch rows iip3_model and iip3_model_5g2 stay in signoff/pending
with their best figures.

A fast vcc ramp
---------------

Cause: a copy of the start-up deck with vcc ramped over 50 ns, up 1 us
before vdd_logic, took Q2's VCE to 2.41 V at tt (2.59 V at 2.7 V) while the
cascode-base decap held Q2's base. Fix: none in the circuit. The datasheet
asks for a vcc ramp of 1 us, as every start-up bench uses, and the
power-order record (``make power-order``) runs each rail 1 us late with
1 us ramps.

Trimmed mean past its row after the band switch
-----------------------------------------------

Cause: the sign-off run with the band switch in lna_load read a trimmed
mean of +0.515% at fast_hot against the 0.5% row (+0.16% at tt), where the
pads' run had read +0.11%. The switch and its shifter add devices ahead of
the DAC and the latch, so the fixed seeds draw a new set of mismatch, and
with a sample sigma near 0.9% the mean of 20 samples has a standard error
of about 0.2%. The nominal crossings showed why fast_hot sits near the edge.
From the model testbench's code transfer in that run, the current at which
the comparison flips, less half an LSB, lay at +0.03% (tt), -0.13%
(slow_cold), -0.17% (slow_hot), +0.14% (fast_cold) and +0.42% (fast_hot)
of 2.5 mA, so R_half at 11.1 ohm had been centred on the mismatch draw and
not on the corners. Fix: R_half is set once from those nominal crossings
and the SAR's half-LSB truncation, so the corners' spread (-0.17% to
+0.42%) is centred on 2.5 mA. That takes 0.13% off R_ref, and R_half
becomes 8.5 ohm (rppd 23.5 by 0.5 um). The start-up bench then read trimmed
means of +0.01% at tt and +0.37% at fast_hot (20 samples each, extracted
core), and the loop and the RF benches' search agree on the code at every
corner. lna_core.toml ends in SIGNOFF PASS with the wider R_half. R_half is
not to be refitted to a later draw; a draw that moves the mean past its row
is to be recorded with the standard error of the mean.

Drawn pad heavier than its estimate
-----------------------------------

Cause: rf_esd drawn with the kit's 80 um bondpad on TopMetal2 alone (the
smallest stack the pad rules allow) and the two 2 kV clamps carries about
70 fF of metal on the pad net by Magic's coefficients (layout/rf_esd_netlist.py
on the drawn GDS): 25 fF of pad, 31 fF in the clamps' own interleaved
Metal1 and Metal2 and 13 fF of route, against the 48 fF that the schematic
had estimated. With the clamps' junctions the pad reads 118 to 124 fF at
5.9 GHz (esd_pad bench). On both pads this took Q2's peak through start-up
and the -20 dBm tone to 1.451 V at fast_cold (the rows' limit is 1.5 V, and
the plan asks 1.40 V or less) and S11 in the 5.2 GHz band to -9.71 dB at
fast_hot. Fix: R_feed from 150 to 190 ohm (rppd 20 by 14.6 um), which drops
0.1 V more ahead of Lc at every corner, so Q2 peaks at 1.364 V at fast_cold
(1.390 V with 178 ohm was also tried, with less margin). VCE2 at slow_cold
and 2.4 V falls from 0.85 to about 0.75 V, while Q1's share, set by the
cascode-base divider, stays at 0.90 V. Lb from 2.5 to 2.6 nH recentres the
input match on the heavier pad: the worst S11 is then -10.57 dB in the
5.9 GHz band (slow_hot) and -10.65 dB in the 5.2 GHz band (fast_hot). Lb at
2.65 nH gave -10.15 dB at slow_hot and was not taken.

Tank window of 1% on the drawn load
-----------------------------------

Cause: lna_load's own row first held the tank's resonance within 1% of the
schematic's at each corner. The drawn cell reads 1.3 to 1.7% low in the
5.9 GHz band after three layouts (drain bar over the switch fingers,
-2.1%; drains out at the top with the gates on a poly bar, -1.8%; the band
and match capacitors 0.7 um apart with narrow TopMetal1 bars, -1.53% at
tt). The collector net extracts at 7.9 fF, of which about 5.3 fF is the two
MIM top plates' own fringe and only 2.6 fF the drawn wiring, and the switch
simulated finger by finger, as signoff simulates a drawn RF transistor,
moves the tank by 0.6% on its own. With no wiring at all the cell would
still read 1.0% low at tt and miss at slow_hot and fast_hot. Fix: the rows'
window is the plan's budget of 20 fF at the collector (2.5%), and the
whole IP's S21 and S11 rows run on the extracted load.

Open top head after a longer R_feed
-----------------------------------

Cause: with R_feed lengthened to 14.6 um, its upper head came within 0.7 um
of the top of its via stack, so Magic drew no TopVia2 and LVS found the
feed port one rppd end short. Fix: R_feed stands 3 um lower, over the vcc
bar, so its stack to the decap strap keeps its full height.

Start-up time with the DAC drawn unit by unit
---------------------------------------------

Cause: the extracted start-up at tt, one run at a time on an idle machine
(``signoff sim ... startup --corner tt --samples 0 -j 1``), took 10 min 48 s
for its two runs (tt at 2.5 and 2.7 V) with every cell drawn, against about
1.5 min a run on the schematics. Magic's netlist of trim_dac holds 483
devices where the schematic holds 106 with m=, and the 40 ns of tones at
5.9 GHz take most of the time points. At 5.4 min a run, the 27 full
start-up runs of the sign-off (five corners, two at 2.7 V and the 20 locked
samples at tt) would have taken about 146 CPU minutes. Fix: the whole IP
simulates the drawn DAC with its parallel units merged into one device of
m units (layout/merge_units.py on signoff's extraction), with every
parasitic capacitor kept. The kit scales mismatch with 1/sqrt(m W L), so the
merged netlist draws the same statistics. The same two runs then took
3 min 27 s and printed the same figures to four digits (core error -0.4504%
both ways, Q2's peak 1.1881 V). The fast_hot samples, which read only the
trim, run on startup_search, which ends after the search without the tones
(36 s against 83 s a run on the schematics under the same load). The
locked rows at tt name the start-up bench itself, so their 20 samples keep
the tones.

Source drops in the first DAC routing
-------------------------------------

Cause: the DAC's first routing fed each bit's unit sources from the left end of 0.4 um tracks. An
RC extraction of that layout with a DC solve put 5.3 mV of drop on bit 5's sources, about -0.49 LSB
of DNL at the mid-scale carry in silicon, while the capacitance-only rows read 0.002 LSB and could
not see it. Fix: source tracks sized by their bit's current (0.4 to 2.0 um) and one Metal4 strap per
source net down the middle of the array, which brings the estimate to about -0.006 LSB. The solve
was run once on that routing and is not part of the project.

Drawing rules met on the way
----------------------------

Cause and fix, one line each, from drawing the four new cells:

- Thick-oxide areas of neighbouring DAC columns must touch or stand 0.86 um apart (TGO.e, 438
  errors): the column pitch went from 4.0 to 4.2 um.
- Lone 0.36 um via pads broke the minimum Metal2 and Metal3 area (M2.d, M3.d): pads of 0.4 um, or
  0.35 by 0.6 um in the load.
- 20 um wide PMOS fingers of the DAC's mirror and the middle of the latch's input pair lay more
  than 20 um from a well tie (LU.a): more ntap1 rows, one on each side of the pair.
- The latch's tie row reached the ring only through the substrate, which LVS refuses: a Metal3
  strap joins them.
- Magic drew no TopVia2 cut on a 1.8 um landing in the load, which left two resistor heads open:
  2.6 um landings.
- The load's decap plates at a pitch of their size plus 1.2 um left 1.24 um of TopMetal1 between
  them (TM1.b): a pitch of size plus 1.7 um, and their Metal5 joined into one sheet so no 0.5 um
  slot is left (Mn.f of our own script).
- The latch's first cut always decided one way: one wiring track per net let op couple to clk, clkd
  and yp while on saw dp and clkb. Supply shields between the differential tracks and mirrored
  split tracks, so every stub has its twin, brought the offset without mismatch from 0.49 to
  0.24 mV.
- The latch decided in 8.6 ns at slow_cold with its logic 40 to 60 um from the gates (50 to 66 fF
  on clkd, q and dp): the logic sits on the axis with local risers, 5.7 ns.

Package stability and the band switch on the drawn load
-------------------------------------------------------

Cause: the first sign-off run with every cell drawn read K 0.995 and mu 0.9989
in the package with the band pin high at tt (near 8.9 GHz), and the band
switch's gain fell to -0.20 dB at slow_hot and -0.11 dB at slow_cold. Copies of
the package deck showed the drawn load's out strip to be the cause of the
first: the load draws its out pin as a TopMetal2 strip to the cell's edge,
18 fF extracted, while the top level still carried the 40 fF estimate for the
whole route from the load to the pad, so rf_out held both. Without the strip's
capacitor K read 1.10, with the load's schematic 1.15. The second comes from
the drawn tank sitting 1.2 to 1.7% lower than the schematic's, which moves the
switched tank below the 5.2 GHz band at the slow corners. Fix: cw_rf_out is
5 fF, the 60 um of route that the floorplan leaves between the load's edge and
the pad's exit (K 1.23 to 1.25 in the package with the band pin high), and
C_band is 9.3 um square (131 fF, from 158 fF), which gives the switch 0.10 dB
at slow_hot and 0.12 dB at slow_cold. At 9.0 um the switch gave 0.17 dB, but
the load's own S22 with the band pin high reached -7.74 dB at fast_cold against
its -8 dB row; at 9.3 um that row reads -8.05 dB.

Planted faults after the cells were drawn
-----------------------------------------

Cause: the first CI run with every cell drawn could not run three of the
whole IP's faults. The top-level ground patch no longer applied to the new
top level. The de-Q slip's build died in the kit's PCell library, which writes
each preprocessed module to one fixed name in the temporary folder and
deletes it, so the faults' builds running side by side removed each other's
files. The unshifted band-switch gate, typed into the load's schematic only,
no longer matched the drawn load, so the build of its merged netlist refused
it before any row ran. Fix: the ground patch is regenerated against the top
level; layout/pcells.py gives the library a temporary folder of its own; the
de-Q slip is caught by s21_band, a short bench, in place of the model's gain;
and the unshifted gate is a fault of lna_load.toml, where the drawn load's
LVS refuses it.

A trim search on a vector that was not saved
--------------------------------------------

Cause: the first input-limit run in the package printed a limit at code 0.
Its deck saves only the nodes it reads, and the trim search compared
v(xdut.sense_latch) with v(xdut.ref_latch), the latch's nets behind the new
route resistances, which were not saved. ngspice only warns ("vector ... is
not available"), the comparison reads false, so every trial bit was dropped,
and our log check took the run for good. Fix: both nets are saved wherever
the search runs, and finebias/spice.py counts a missing vector as a fault
that voids the run (tests/test_spice_log.py).

Kit rules in a cell's own configuration
---------------------------------------

Cause: signoff refuses a command bench in a configuration of kind analog
unless it names its cell and reads the netlist being signed off, and our
kit-rule script reads only the GDS. Reading the netlist merely to satisfy
that would have made the figures look tied to the circuit when they are not.
Fix: the cells' configurations carry no kit-rule bench, and the whole IP's
configuration (kind models) runs ``python3 -m finebias.kit_rules`` on all
five drawn cells at once, printing each cell's figures and their totals.

The mismatch table after the samples moved
------------------------------------------

Cause: with the fast_hot samples moved to startup_search, the datasheet's
mismatch table, which read only the start-up bench's samples, lost its
fast_hot rows without an error. Fix: finebias/datasheet_tables.py reads the
samples of both benches and fails if one corner has samples on both.

Largest ground inductance from an old sweep
-------------------------------------------

Cause: the datasheet gave 0.75 nH as the largest ground downbond, from
``make ground-sweep``, which was run on the extracted core alone with the band
pin low before the other cells were drawn. No CI row runs longer downbonds, so
the figure was not checked again. With every cell drawn, the dip in K near
8.9 GHz with the band pin high (see the package stability note above) deepens
as the downbonds grow, and K falls below 1 from 0.65 nH. Fix: the datasheet
states 0.5 nH, where the package rows hold in both bands, and its section
Package names the sweep of both bands at the five corners behind the bound.
