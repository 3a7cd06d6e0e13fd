finebias-lna datasheet
======================

finebias-lna is a 5.9 GHz low-noise amplifier for the V2X band (5.85 to
5.925 GHz), delivered as hard IP on IHP SG13G2. A static pin, band, switches a
capacitor into the collector tank for a second band at 5.15 to 5.25 GHz. It is an emitter-degenerated
npn13G2 cascode whose input device Q1 (eight slices of Nx = 5) is smaller than
the size whose optimum source resistance is 50 ohm, so it draws 43% less
current than that size for less than 0.05 dB more noise. The cascode Q2 drives
a Q-10 tank that is matched to 50 ohm. A replica mirror sets the 2.5 mA core
current from a 6-bit DAC, and at power-up a StrongARM latch and a SAR trim
that current against a reference current that the host chip supplies.

.. code-block:: text

    vcc ─┬──────────────┬─ R_feed 190 ─┬─ Lc ∥ rsil ─┬─ cmim ──┬─ rf_out (pad, ESD)
         │ cascode-base │              └ 10 pF       │         └ 1.5 k
         │ stack + decap│                            └ C_band ─ hv switch to vss ◄─ band (level-shifted)
         │              └──────────────────────────── Q2
         └ R_damp ─ C_vcc (25 pF)
    rf_in (pad, ESD) ─ Lb ── Cb ─┬─ Q1 (8 x Nx=5)
                                 │   └ emit ─ Le ─ degen ─ R_E ∥ C_E (101 pF) ─ vss
                               R_iso (5 k)
                                 │ bias line, decoupled
    iref ─ trim_dac ─ ibias ─────┴─ replica (8 x Nx=1) ─ RRET ─ sense ─ R_Erep ─ vss
             │  ▲ code[5:0]                                           │
             └─ ref ─ R_ref ─ vss                                     │
                   └ ref_tap (Kelvin, R_tap) ─ strongarm_latch ───┘─ comp ─ trim_sar

The IP is delivered as five analog leaf cells and one logic block. lna_core
(both HBTs, the replica mirror, the bias resistors, the cascode-base stack
and the decoupling), lna_load, trim_dac, strongarm_latch and rf_esd (the
kit's 2 kV diodes and bondpad at each RF pad) are drawn, and each is signed
off on its own from its extracted layout. trim_sar is RTL that has been taken
through the kit's stock OpenROAD flow. The latch reads R_ref through a Kelvin
tap of its own inside the core (ref_tap), so no route resistance on the
reference net moves the trim. The IP has one ground, vss, on which C_E and every
decap return, so the RF loop closes on chip. It is bonded to the package's
ground through eight paralleled downbonds. lna_load carries the band switch,
its level shifter from vdd_logic to vcc, and the switch's drain bias. Lb, Le
and Lc are not part of the IP. They are lumped models of Q 10 at 5.9 GHz (an ideal L in
series with 2π·5.9 GHz·L/10), because the kit has no inductor model. The
integrator must supply them (see Integration).

Pins
----

.. list-table:: finebias_lna
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vcc
     - supply
     - 2.4 to 2.7 V
     - core, load, DAC and level shifters
   * - vdd_logic
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - latch and SAR, and the DAC's code inputs
   * - vss
     - ground
     - 0 V, eight downbonds
     - every return, substrate ties, the C_E bottom plates and every decap.
       The RF loop closes on this net, so it must leave the chip through
       eight paralleled downbonds (or as many pads bonded to the paddle),
       never through a pin of its own for any block
   * - rf_in
     - input
     - RF, 50 ohm, DC-blocked on chip
     - LNA input pad with its ESD diodes, through Lb (2.6 nH, the input
       bond wire included) to the on-chip Cb. The pad has no DC path of its
       own, so it may be AC-coupled or DC-coupled at 0 V
   * - rf_out
     - output
     - RF, 50 ohm, DC blocked on chip
     - LNA output pad with its ESD diodes
   * - iref
     - input
     - 100 uA into the pin (the pin sits at 1.02 V at tt)
     - reference current of the trim, from a bench or bandgap source
   * - strobe
     - input
     - vdd_logic CMOS
     - latch clock, from trim_sar's strobe
   * - code[5:0]
     - input
     - vdd_logic CMOS
     - DAC code, from trim_sar's code
   * - comp
     - output
     - vdd_logic CMOS, 10 fF load
     - latch decision to trim_sar (1 when the replica current is low)
   * - band
     - input
     - vdd_logic CMOS, static
     - band select: 0 for 5.85 to 5.925 GHz, 1 for 5.15 to 5.25 GHz. It
       may change at any time after the trim and needs no new search

.. list-table:: trim_sar
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock; a trial bit is set on each rising edge and the latch
       decides in the low half that follows
   * - rst_n
     - input
     - asynchronous reset, low while the supplies ramp; holds code at
       mid-scale (100000)
   * - enable
     - input
     - a rising edge, passed through a two-flop synchroniser, starts a search
   * - comp
     - input
     - from the latch
   * - code[5:0]
     - output
     - to the DAC; holds after the search until reset or the next enable
   * - strobe
     - output
     - ~clk while the search runs, low afterwards, so the latch rests in
       reset
   * - done
     - output
     - high once the sixth decision is taken

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vcc
     - 2.4 to 2.7 V
   * - vdd_logic
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 105 C
   * - iref
     - 100 uA
   * - Trim clock
     - 10 MHz
   * - Source and load
     - 50 ohm

The five corners of the sign-off are tt (2.5 V, 27 C, vdd_logic 1.2 V),
slow_cold and slow_hot (ss MOS, wcs passives and HBTs, 2.4 V, 1.08 V, -40 and
105 C) and fast_cold and fast_hot (ff MOS, bcs passives and HBTs, 2.7 V,
1.32 V, -40 and 105 C).

Start-up
--------

The bias needs one trim after every power-up. The start-up testbench
(benches/startup.sp) runs this sequence with the SAR in d_cosim.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0.1 to 1.1 us
     - vcc, vdd_logic and iref ramp up together; rst_n is low, so the code
       is at mid-scale
   * - 1.3 us
     - rst_n rises
   * - 1.62 us
     - enable rises, asynchronous to clk
   * - 1.62 to 2.45 us
     - two synchroniser cycles and six decisions, one per clock period
   * - 2.45 us
     - done rises; the code holds, strobe stays low and the latch draws no
       current

The search takes 0.83 us from enable to done at every corner (the
specification allows 2 us). The SAR keeps a trial bit while the replica is
low, so it truncates. R_ref is made half an LSB larger than the current ratio
asks, which centres the truncation on 2.5 mA.

.. image:: datasheet_startup.png

The supplies may come up in either order. ``make power-order`` (outside CI,
doc/records/power_order.csv) runs the start-up at tt, slow_cold and
fast_cold with vdd_logic up 1 us before vcc and the other way round, each
rail ramping over 1 us, and rst_n and enable following the later rail by
0.2 and 0.52 us as above. Every run ends on the same code as the start-up
testbench, with the same trimmed error, and no HBT exceeds 1.22 V. The
integrator must hold rst_n low until both rails are up and raise enable
0.5 us or more after that. vcc must ramp no faster than the 1 us of the
testbenches: a copy of the start-up deck with vcc ramped over 50 ns took
Q2 to 2.41 V at tt while the cascode-base decap held its base
(doc/design_notes.rst).

Band selection
--------------

In the 5.2 GHz band a 158 fF cap_cmim (C_band) joins the collector to the
drain of a 280 um sg13_hv NMOS whose source and body are on vss. A level
shifter from vdd_logic to vcc drives its gate to vcc, where it has about
8.5 ohm at slow_hot, so C_band keeps a Q near 20 at 5.2 GHz. In the 5.9 GHz
band the gate sits at vss and the drain is held at half of vdd_logic through
two 200 kohm rppd from the shifter's complement, so the collector's swing
neither forward-biases the drain junction nor passes the kit's 1.6 V
drain-body limit. The off switch leaves about 100 fF in series with C_band,
which the tank's 2.2 nH Lc absorbs. The bias does not depend on the band, so
a band change needs no new search. The divider draws about 3 uA from
vdd_logic in the 5.9 GHz band and nothing in the 5.2 GHz band.

The rsil across Lc keeps the tank broad (a loaded Q near 3), so the switch
buys 0.3 to 1.1 dB of gain in the 5.2 GHz band (row band_switch_gain) and
selectivity is small. The gain at the other band's centre is printed by the
sp and sp_5g2 testbenches in each mode, as a measure of that selectivity.

The band_switch testbench (benches/band_switch.sp) powers up and trims as
the start-up testbench does, sends a -20 dBm 5.2 GHz tone from 2.55 us,
raises band at 2.6 us with the tone present, lowers it again at 2.9 us,
and then drops and raises enable for a second search. The core current
after the flip stays within 0.05% of its trimmed value, no HBT exceeds the
1.5 V row, and the second search ends within one code of the first at every
corner (31 then 32 at tt, where the crossing lies at code 31.99, and the
same code at the other four). The output settles to within 1% of its final amplitude
(RMS over 13-cycle windows) 35 ns (fast_cold) to 115 ns (slow_hot) after
the band pin rises.

Results
-------

Every figure in the table comes from ``signoff run signoff/finebias_lna.toml``
in the run of ``.ci/run`` on a clean clone of f4025a7. The source column says
what was simulated. "Extracted" means every analog cell from its extracted
layout (capacitance only): rf_esd from the netlist of layout/rf_esd_netlist.py,
and trim_dac and lna_load from Magic's netlist with their parallel units
merged. "Model" means the
Python model (finebias/model.py), which the model testbench builds at each
corner from block simulations made in the same run. NF is a .noise estimate
with the source at 290 K. ngspice has no periodic noise analysis and its
devices are silent in transient.

.. include:: datasheet_results.inc

Magic extracts no inductance, so the RF routes inside lna_core are hand
estimates from the drawing (layout/lna_core.md). The emitter routes are in
every extracted run as lroute_emit (0.058 nH, with 0.024 nH of coupling to
the collector feed) and lroute_degen (0.027 nH). The input route (the
TopMetal1 in pin, 40 by 10 um, to C_b) and the output route (the TopMetal2
out pin, 47 by 4 um, from Q2's collector) come to about 0.02 and 0.03 nH as
partial self-inductances with no return beside them. They are not in the
simulations. They add about 1% to Lb and Lc and would move the input and
output tuning down by about 0.5%, some 30 MHz. The routes of the other drawn
cells are estimated the same way, L = 2e-7 l [ln(2l/(w+t)) + 0.5], and are
not in the simulations either: lna_load's out strip (TopMetal2, 132 by 4 um)
about 0.11 nH, rf_esd's pad exit and Metal3 strips about 0.03 nH, and the
floorplan's routes from the load to the rf_out pad (60 um of 4 um TopMetal2)
and from the rf_in pad to the core (85 um of 10 um TopMetal2) about 0.04 and
0.05 nH. The out strip's 0.11 nH sits after C_m in the 50 ohm path, 4 ohm of
reactance at 5.9 GHz.

The second table comes from the 20 mismatch samples of the bias path (fixed
seeds, every cell extracted): the start-up testbench's at tt and
startup_search's at fast_hot. The trimmed means are +0.17% at tt and +0.70%
at fast_hot, which is past the project's 0.5% row and stays open in
signoff/pending (standard error 0.25%; the model's mean there is +0.29%). The model's
prediction of the same spread over 10,000 draws is in the Model section.

.. image:: datasheet_sparams.png

.. image:: datasheet_nf.png

Package
~~~~~~~

The package testbench (benches/package.sp) bonds the IP as an integrator
would and runs at every corner. Its rows are in the results table above
(package_s21, package_s11, package_nf, package_k, package_mu and
ground_return) and in the 5.2 GHz band (package_5g2, with the band pin
high). With the package, S21 is least at slow_hot (12.84 dB in the 5.9 GHz
band and 13.72 dB in the 5.2 GHz band), and K is 1.21 or more in both bands
at every corner (sign-off run of f4025a7, every cell extracted).

.. list-table:: Package model of the package testbench
   :header-rows: 1

   * - Part
     - Model
   * - vss
     - eight downbonds of 0.5 nH and 0.1 ohm each, neighbours coupled by 0.3
   * - vcc, vdd_logic and iref
     - one wire each, 0.5 nH and 0.1 ohm, with an ideal source on the board
       side (the supplies and the 100 uA reference)
   * - strobe, code[5:0] and band
     - one wire each, 0.5 nH and 0.1 ohm, each driven through 100 ohm at its
       board end
   * - comp
     - no wire, 10 fF to ground at the pin
   * - rf_in and rf_out
     - one wire each, 0.5 nH and 0.1 ohm, the 50 ohm ports on the board side.
       The input wire is part of Lb, so the lumped Lb is 2.1 nH there
   * - Rail clamp of the pad ring
     - 1 pF from vcc to vss on chip, an estimate (the kit's I/O clamp has 64
       sg13_hv NMOS of 4.4 by 0.6 um across the rails, whose junctions and
       overlaps give a few hundred fF, and its trigger adds more)

The package's K figures are with the 100 ohm sources on strobe, code[5:0]
and band. Driven stiffly through the same wires, the least K at 0.5 nH is
1.05 to 1.08 over the five corners in both bands, still above 1 (copies of
the package decks of da2cf48 with those eight resistors at 1 mohm, every cell
extracted).

The downbonds add about 0.095 nH to the emitter loop, because the current
that the output delivers to its load comes back through them, and the lumped
Le (0.09 nH) is set with that in place. K and mu hold above 1 at 0.5 nH a
downbond in both bands (the package rows). Longer downbonds bring a dip in K
near 8.6 to 8.9 GHz, which is deeper with the band pin high. With the band
pin high K and mu fall below 1 at 0.65 nH at tt, slow_cold and fast_cold and
at 0.7 nH at every corner, and with it low at 0.9 nH at tt, slow_cold and
slow_hot. The largest ground inductance is therefore 0.5 nH on each of the
eight downbonds. These figures come from ``signoff sim
signoff/finebias_lna.toml package package_5g2 --at
lgnd=0.5n,0.55n,0.6n,0.65n,0.7n,0.75n,0.8n,0.85n,0.9n`` at the five corners
on da2cf48, every cell extracted, whose 0.5 nH points repeat the package
rows. The dip's frequency was read from copies of four of its decks (tt and
fast_cold with the band pin high, tt and slow_hot with it low) that write K
out. The record of ``make ground-sweep`` (doc/records/ground_inductance.csv)
is older. It was made on the extracted core alone with the band pin low,
before the other cells were drawn, and its bound of 0.75 nH does not hold on
the current design.

ESD
~~~

Each RF pad carries the kit's diodevdd_2kv (pad to vcc) and diodevss_2kv
(vss to pad), and the kit's 80 um bondpad on TopMetal2 alone. The cell is
drawn (layout/rf_esd.md), and its extracted netlist carries about 70 fF of
metal on the pad net, so one pad reads 118 to 124 fF and 0.57 to 0.66 ohm at
5.9 GHz with the clamps (rf_esd's own rows). Both pads are in every
testbench, and the input match (Lb 2.6 nH) is set with them. The diodes alone
cost +0.019 dB of NF at tt and +0.009 dB at slow_hot (esd_nf_cost_db of the
noise testbench in the sign-off run of f4025a7, which shrinks the diodes and
keeps the pads).

.. list-table:: 2 kV zap paths
   :header-rows: 1

   * - Zap
     - Current path
   * - rf_in or rf_out positive to vss
     - diodevdd forward into vcc, then the pad ring's vcc-to-vss clamp
   * - rf_in or rf_out negative to vss
     - diodevss forward from vss
   * - rf_in or rf_out positive to vcc
     - diodevdd forward
   * - rf_in or rf_out negative to vcc
     - the pad ring's vcc-to-vss clamp, then diodevss forward

Two of the paths pass the rail clamp, which the IP does not contain. The
chip's pad ring must supply a vcc-to-vss clamp rated for 2 kV HBM (the
kit's I/O library has one in its power pads). Without it a positive zap
charges the IP's decaps and raises vcc until the substrate diode breaks down
near 10 V, far beyond the core's and the DAC's ratings. The IP has a single
ground, so no diodes are needed between grounds.

Start-up in the package. ``make startup-package`` (benches/startup_package.sp,
outside CI, every cell extracted, commit aeba9aa) powers the bonded IP up and
lets the latch and SAR trim it with no tone. At fast_cold the search ends on
code 30 with the core current +0.61% from 2.5 mA, the same code and error as
without the package, and from the enable to the end of the search vss at the
pads moves by 8.4 mV, vcc against vss by 4.6 mV and vdd_logic by 44 mV (the
SAR's output buffers switching through the logic wire). At slow_hot it ends on
code 33 at -0.65%, again as without the package, with 1.1, 0.9 and 7.4 mV
(doc/records/startup_package.csv).

Input level
~~~~~~~~~~~

The rated input is -20 dBm at 5.9 GHz. The VCE rows hold at that level at
every corner, slow process at 2.7 V included (vce_startup and
vce_startup_high_supply). ``make input-limit``
(benches/input_limit.sp, outside CI) holds the trimmed code and bisects the
level of a 5.9 GHz tone from 50 ohm at the rf_in pad, with no package, to
0.5 dB between -25 and -5 dBm, for
the largest level at which no HBT exceeds 1.5 V in a 40 ns transient with
4 ps steps. It runs the five corners at 2.7 V and the slow corners at 2.4 V
with the tone stepped on, then the lowest of them with the tone ramped over
20 ns (doc/records/input_limit.csv, extracted core). The record was run
before the 5.2 GHz band and the drawn cells, and was not rerun. In
the sign-off run of f4025a7 the rated -20 dBm tone takes Q2 to 1.35 V at
fast_cold at 5.9 GHz (vce_startup) and to 1.40 V at 5.2 GHz with the band pin
high (band_vce), so the margin is smallest in the 5.2 GHz band.

.. include:: datasheet_input_limit.inc

In the package (``make input-limit-package``, benches/input_limit_package.sp,
outside CI) the same search with the tone at the board end of the input wire
reads -15.5 dBm at fast_cold and 2.7 V, where Q2 peaks at 1.483 V (1.517 V
0.5 dB higher), every cell drawn and extracted
(doc/records/input_limit_package.csv, commit eee339a). The bare record below
was run before the cells were drawn, R_feed went to 190 ohm and Lb to 2.6 nH,
and was not rerun.

The least bare level is -19.5 dBm, at fast_cold and 2.7 V with the tone stepped
on. There Q2 peaks at 1.485 V (1.513 V 0.5 dB higher), and the core current
settles 10.4% above its value without the tone, a shift that the replica
does not see. Above -19.5 dBm at 5.9 GHz the integrator must protect or
disable the LNA, for example with a limiter ahead of rf_in or by switching
the LNA off while its own transmitter sends. The rating of -20 dBm lies
0.5 dB below it. Ramped over 20 ns, the same tone reaches -14 dBm, so the
overshoot at a stepped tone's onset sets the limit. At 2.4 V the slow
corners reach -14 dBm.

Emitter sizing
~~~~~~~~~~~~~~

The Nx sweep (the nx_sweep testbench, a bare npn13G2 at the core's current
density, tt) puts the size whose optimum source resistance is 50 ohm at
Nx = 69.9. The chosen Nx of 40 draws 42.8% less current for 0.048 dB more NF
from a 50 ohm source with its reactance tuned out.

.. image:: nx_sweep.png

Model
-----

The model (finebias/model.py) is written as the network equations of the
LNA. At each corner the model testbench (finebias/model_bench.py) first
simulates the blocks and then builds the LNA from them. The RF blocks are
simulated twice, with the band pin low and high, and the model gives each
band's figures from its own set.

.. list-table::
   :header-rows: 1

   * - Part
     - Block simulation at the corner
     - How the model uses it
   * - Core with its load
     - the four-port of lna_core and lna_load from 0.1 to 20 GHz (the
       core's input, rf_out, a port across emit and degen, and a port across
       Lc's feed and collector pins) with the DAC at the trimmed code, its
       noise correlation from .sp at the band's NF frequency (5.9 or
       5.2 GHz), and the extractor on the core two-port from four source
       admittances in .noise
     - Lc and then Le (with the drawn routes) close their ports through the
       correlation-matrix algebra, each with its own thermal noise, so the
       inductors' Q is free; the extractor gives the two-port's noise
       block
   * - ESD and pad at rf_in and rf_out
     - rf_esd at each pad, fed through a 1 H choke from 0.1 to 20 GHz, with
       its DC level and its noise voltage in .noise
     - a noisy shunt admittance at each pad
   * - Lb
     - none (a lumped network)
     - cascaded with the input pad's shunt ahead of the core by scikit-rf's
       noise-correlation algebra
   * - Package
     - none; the wire values are read from benches/package.inc
     - RF bond wires on both ports with the input wire taken out of Lb, and
       the eight coupled ground downbonds as one common ground impedance.
       The supply wires, the rail clamp and coupling between RF and ground
       wires are left out
   * - Linearity
     - two-tone runs of the core with its load (5.9 and 5.95 GHz with the
       band pin low, 5.2 and 5.25 GHz with it high, -45 and -40 dBm a tone,
       through Lb), where the IM3 slope is 3; where it is not, both levels
       move down 5 dB, at most twice, and the run fails if it still is not
     - the intercept is fitted over the two levels as an amplitude at the
       core's input node and referred to the source through the linear
       model's voltage transfer
   * - Trim
     - DAC code transfer (64 operating points); 20 seeded mismatch samples of
       the bias path and of the latch's preamplifier
     - a fixed-seed Monte Carlo of 10,000 draws through the same six-step
       search as the SAR

The latch's offset in the model is that of its PMOS preamplifier, read as the
split of its integration nodes at the moment their common mode reaches
0.45 V and divided by the preamplifier's gain at that moment (15 at
slow_cold to 41 at fast_hot). The latch's own mismatch, divided by that gain,
is left out. At tt the model's latch sigma is 0.74 mV, against 0.71 mV
from the latch_offset testbench's 20 samples of the whole latch. The model
then gives NF, S21, S11, S22, K and mu in each band, the same in the
package, IIP3 in each band, and the residual trim error with its mean and
3-sigma spread. Its NF agrees with the whole LNA's .noise, run in the same
testbench at the same corner, within 0.3 dB at 5.9 GHz with the band pin
low and at 5.2 GHz with it high (rows model_nf_agreement and
model_nf_agreement_5g2). In the package the model reads about 0.24 dB
less NF and 3 dB less S11 than the package testbench at slow_hot, because
the vcc bond wire carries part of the RF return and the model leaves it
out.

.. include:: datasheet_model.inc

Model records
~~~~~~~~~~~~~

Records too long for CI use the model. ``make model-sweep`` runs the model's
RF part over supply and temperature at tt (doc/records/model_sweep.csv), and
``make model-corners`` runs the whole model at the five corners with the
trim distribution (doc/records/model_corners.csv). ``make two-tone`` runs
two-tone transients of the whole LNA at tt and fast_cold in the 5.9 GHz band
and at fast_cold in the 5.2 GHz band, with tones of -45 and -40 dBm, beside
the model built in the same run (doc/records/two_tone.csv and
two_tone_5g2.csv). The model-sweep and model-corners records, and the trim
distribution and model-sweep plots drawn from them, were last run on the IP
before the 5.2 GHz band (Lb at 2.0 nH, commit ea42f3a) and were not rerun
since. The sign-off run's model figures at the five corners are in the
results table.

.. include:: datasheet_records.inc

The whole LNA's two-tone transients read an IIP3 of -12.76 dBm at tt and
-14.80 dBm at fast_cold in the 5.9 GHz band, and -15.93 dBm at fast_cold in
the 5.2 GHz band, and the model built in the same run reads the same to
within 0.01 dB, with an IM3 slope between 2.99 and 3.01 (doc/records,
run with R_half at 11.1 ohm, before it moved to 8.5 ohm and before the cells
were drawn). In the sign-off run of f4025a7 the model's IIP3 is 1.0 to 1.4 dB lower in the 5.2 GHz band than in the
5.9 GHz band at every corner. The stretch rows ask for -12 dBm or more, which the model meets
only at slow_hot in either band; the sign-off run's figures are in the
results table, and the worst is fast_cold in the 5.2 GHz band. The
second-order product at the tone spacing sets this, through the 29 ohm
that R_E parallel C_E presents at 50 MHz. doc/design_notes.rst records three
attempts with a larger Le, and three for both bands (a larger C_E, a MOS
capacitor to vcc and an emitter bypass pin), and why none was kept.

``make inductor-q`` takes the same block runs at tt, slow_hot and fast_cold
and closes Lb, Le and Lc at each Q from 8 to 15 (stated at 5.9 GHz, the
loss resistor held constant in frequency, so a Q-10 inductor has Q 8.8 at
5.2 GHz), in both bands (doc/records/inductor_q.csv, model). From Q 10 to
Q 15 the NF at 5.9 GHz falls from 2.61 to 2.30 dB at slow_hot and the least
S21 rises from 14.47 to 15.33 dB. At Q 8 the NF reaches 2.83 dB and S21
13.86 dB there, both still within the specification's limits. This record
was run before the cells were drawn (commit 6855994, core extracted, the
other cells on schematics) and was not rerun.

.. image:: inductor_q.png

.. image:: model_sweep.png

.. image:: trim_distribution.png

Trim logic
----------

trim_sar has a self-checking testbench around a behavioural model of the
loop and a reset test in Icarus, which fails on any unknown output. Both pass
in the sign-off run. The stock OpenROAD flow (flow/run_flow.sh) places and
routes it on SG13G2 and times the routed design at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The latch strobe
is the output of the SAR's clock gate, so it is constrained as a generated
clock on that gate (flow/README.md).

.. include:: datasheet_flow.inc

Layout
------

Every analog cell is drawn by a Magic script of its own over the kit's
PCells (layout/README.md), clean in DRC (the kit's deck) and LVS, and our own
script for the kit's LU.b and wide-line spacing rules finds no violation in
any of them. The floorplan places them side by side with the SAR macro, and
the top-level netlist estimates the routes between them from it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (mm²)
     - Matching
   * - lna_core
     - 333 x 444
     - 0.148
     - Q1 and replica slices in one interdigitated array, the R_E, R_Erep
       and R_ref units in one row with end dummies
   * - lna_load
     - 140 x 142
     - 0.020
     - collector node kept short (7.9 fF extracted)
   * - trim_dac
     - 237 x 235
     - 0.056
     - unit sinks, switch pairs and reference fingers one by one, bits
       about a common centroid, end dummies, mirror interdigitated
   * - strongarm_latch
     - 130 x 176
     - 0.023
     - input pair and latch inputs common-centroid with dummies, filters
       mirrored
   * - rf_esd (two)
     - 80 x 134
     - 0.011 each
     - the kit's 80 um pad on TopMetal2 alone
   * - trim_sar
     - 100 x 100
     - 0.010
     - the stock OpenROAD flow's die

.. image:: floorplan.png

.. image:: lna_core_layout.png

Integration
-----------

Inductors. Lb (2.6 nH, of which the input bond wire is part), Le (0.09 nH)
and Lc (2.2 nH) are modelled at Q 10 at 5.9 GHz, Lb from rf_in to the core's
input, Le between the emit and degen pins of lna_core, and Lc between
lna_load's feed and in pins, the collector. Lb centres the input match
between the two bands. Their loss sets much of the result. Lb's loss is the largest single
part of the NF. The model splits the NF by Friis into the front end (the
rf_in pad with its ESD, and Lb) and the core, and the front end takes
0.85 dB at tt and 0.99 dB at slow_hot (nf_front_share_db of the model
testbench in the sign-off run of f4025a7, every cell extracted). Le's DC
resistance is matched in the replica by RRET (2.70 ohm) on the assumption of
0.334 ohm (0.09 nH at Q 10), and Lc's Q together with the rsil de-Q sets the
gain. An inductor of higher Q lowers the NF and raises the gain, and the rsil
across Lc keeps K above 1. A different Le resistance shifts the trimmed
current by about -0.1% for each 0.1 ohm above 0.334 ohm.

Emitter loop. The emitter loop holds the drawn routes inside the core
(0.085 nH, estimated from the drawing with their return paths, because Magic
extracts no inductance), the lumped Le, and about 0.095 nH from the ground
downbonds, through which the output current returns. The lumped Le of
0.09 nH is set for the eight downbonds of the package testbench. A package
with fewer or longer ground wires adds more to the loop, so Le must shrink
by as much; the package testbench with the integrator's wires is the check.

Pads, ESD and supply. The RF pads' ESD diodes and the pads' metal are in
the IP (rf_esd) and in every testbench. The rail clamp is not: the chip's
pad ring must supply a vcc-to-vss clamp for 2 kV (see ESD). The supply decap
on chip is damped by about 6.7 ohm in series, so vcc may be bonded with one
wire, and the board needs its own decoupling at the vcc pin. The 50 ohm
environment must be kept to the RF pins.

What was not run
----------------

The package is a lumped model of bond wires and pad-ring capacitance with
the couplings stated above. No field solver was run on the wires, the
paddle or the board. No ESD zap was simulated: the zap paths follow from the
diode arrangement, and the rail clamp is a capacitance estimate, not the
kit's clamp cell. The cells are drawn and extracted with capacitance only, so
wire resistance inside them is not simulated, and the routes between them
are estimates from the floorplan, not a drawn top level. The
NF is a .noise estimate. The IIP3 of the model and of the two-tone transient
is for tones 50 MHz apart. Other spacings were run only on copies of the
model's two-tone deck during the design (doc/design_notes.rst). The model's
package leaves out the supply wires. No band flip was run in the package.
