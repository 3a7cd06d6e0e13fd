finebias-lna datasheet
======================

finebias-lna is a 5.9 GHz low-noise amplifier for the V2X band (5.85 to
5.925 GHz), delivered as hard IP on IHP SG13G2. It is an emitter-degenerated
npn13G2 cascode whose input device Q1 (eight slices of Nx = 5) is smaller than
the size whose optimum source resistance is 50 ohm, so it draws 43% less
current than that size for less than 0.05 dB more noise. The cascode Q2 drives
a Q-10 tank that is matched to 50 ohm. A replica mirror sets the 2.5 mA core
current from a 6-bit DAC, and at power-up a StrongARM latch and a SAR trim
that current against a reference current that the host chip supplies.

.. code-block:: text

    vcc ─┬──────────────┬─ R_feed 150 ─┬─ Lc ∥ rsil ── cmim ── rf_out
         │ cascode-base │              └ 10 pF
         │ stack + decap└─────────────── Q2
    rf_in ─ Lb ── Cb ─┬─ Q1 (8 x Nx=5)
                      │   └ emit ─ Le ─ degen ─ R_E ∥ C_E (101 pF) ─ gnd
                    R_iso (5 k)
                      │ bias line, decoupled
    iref ─ trim_dac ─ ibias ─┴─ replica (8 x Nx=1) ─ RRET ─ sense ─ R_Erep ─ gnd
             │  ▲ code[5:0]                                    │
             └─ ref ─ R_ref ─ gnd ─────────── strongarm_latch ─┘─ comp ─ trim_sar

The IP is delivered as four analog leaf cells and one logic block. lna_core
(both HBTs, the replica mirror, the bias resistors, the cascode-base stack
and the decoupling) is drawn and signed off from its extracted layout.
lna_load, trim_dac and strongarm_latch are schematics, and trim_sar is RTL
that has been taken through the kit's stock OpenROAD flow. Lb, Le and Lc are
not part of the IP. They are lumped models of Q 10 at 5.9 GHz (an ideal L in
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
   * - gnd
     - ground
     - 0 V
     - every return, substrate ties and the C_E bottom plates
   * - rf_in
     - input
     - RF, 50 ohm, held at 0 V DC through Lb
     - LNA input, through the external Lb (2.0 nH) to the on-chip Cb
   * - rf_out
     - output
     - RF, 50 ohm, DC blocked on chip
     - LNA output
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

Results
-------

Every figure in the table comes from ``signoff run signoff/finebias_lna.toml``
as CI runs it. The source column says what was simulated. "Extracted" means
lna_core from its extracted layout (capacitance only) with the other analog
blocks on their schematics, because only the core is drawn. "Model" means the
Python model (finebias/model.py), which the model testbench builds at each
corner from block simulations made in the same run. NF is a .noise estimate
with the source at 290 K. ngspice has no periodic noise analysis and its
devices are silent in transient.

.. include:: datasheet_results.inc

The second table comes from the start-up testbench's 20 mismatch samples of
the bias path (fixed seeds, extracted core) at tt and fast_hot. The trim
takes the spread before trim, with its offset of up to 2.15% at fast_hot,
down to a spread whose mean lies within 0.35% of 2.5 mA. The model's
prediction of the same spread over 10,000 draws is in the Model section.

.. image:: datasheet_sparams.png

.. image:: datasheet_nf.png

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
simulates the blocks and then builds the LNA from them.

.. list-table::
   :header-rows: 1

   * - Part
     - Block simulation at the corner
     - How the model uses it
   * - Core with its load
     - the three-port of lna_core and lna_load from 0.1 to 20 GHz (the
       core's input, rf_out, and a port across emit and degen) with the DAC
       at the trimmed code, its noise correlation from .sp at 5.9 GHz, and
       the extractor on the core two-port from four source admittances in
       .noise
     - Le (Q 10, with the drawn routes) closes the emitter port through
       the correlation-matrix algebra; the extractor gives the two-port's
       noise block
   * - Lb and the rf_in wire load
     - none (Q-10 lumped networks)
     - cascaded ahead of the core by scikit-rf's noise-correlation algebra
   * - Linearity
     - a two-tone run of the core with its load (5.9 and 5.95 GHz, -30 dBm a
       tone, through Lb)
     - the intercept is found as an amplitude at the core's input node and
       referred to the source through the linear model's voltage transfer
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
then gives NF, S21, S11, S22, K and mu, IIP3, and the residual trim error
with its mean and 3-sigma spread. Its NF agrees with the whole LNA's .noise,
run in the same testbench at the same corner, within 0.0003 dB.

.. include:: datasheet_model.inc

Model records
~~~~~~~~~~~~~

Records too long for CI use the model. ``make model-sweep`` runs the model's
RF part over supply and temperature at tt (doc/records/model_sweep.csv), and
``make model-corners`` runs the whole model at the five corners with the
trim distribution (doc/records/model_corners.csv). ``make two-tone`` runs one
two-tone transient of the whole LNA at tt (doc/records/two_tone.csv).

.. include:: datasheet_records.inc

The whole LNA's two-tone transient at tt reads an IIP3 of -12.21 dBm from
-30 dBm tones, against -12.07 dBm from the model at the same corner. Between
-30 and -25 dBm a tone its IM3 rises by 2.66 dB for each dB, not 3, so terms
above the third order already show at -25 dBm and the -30 dBm figure is the
one to set beside the model. The model's IIP3 rises with temperature (from
-13.0 dBm at -40 C to -11.0 dBm at 105 C at tt) and hardly moves with the
supply. The stretch row asks for -12 dBm or more, which the model meets at
slow_hot and fast_hot but misses by 0.07 dB at tt, 0.17 dB at slow_cold and
1.83 dB at fast_cold. doc/design_notes.rst records three attempts with a
larger Le and why none was kept.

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

lna_core is 333 by 444 um (0.148 mm²), about half of it C_E. Q1's and the
replica's slices share one interdigitated array, and the R_E, R_Erep and
R_ref units share one row with end dummies. It is clean in DRC (the kit's
deck) and LVS, and our own script for the kit's LU.b and wide-line spacing
rules finds no violation.

.. image:: lna_core_layout.png

Integration
-----------

Inductors. Lb (2.0 nH), Le (0.12 nH) and Lc (2.2 nH) are modelled at Q 10 at
5.9 GHz, Lb from rf_in to the core's input, Le between the emit and degen
pins of lna_core, and Lc inside lna_load. Their loss sets much of the result.
Lb's loss is the largest single part of the NF. The model splits the NF by
Friis into the front end (the rf_in wire load and Lb) and the core, and the
front end takes 0.62 dB at tt and 0.72 dB at slow_hot (nf_front_share_db of
the model testbench). Le's DC resistance is matched in the replica by RRET (3.26 ohm) on
the assumption of 0.445 ohm, and Lc's Q together with the rsil de-Q sets the
gain. An inductor of higher Q lowers the NF and raises the gain, and the
rsil across Lc keeps K above 1. A different Le resistance shifts the trimmed
current by about -0.1% for each 0.1 ohm above 0.445 ohm. The emitter loop
inside the core adds 0.103 nH (estimated from the drawing, because Magic
extracts no inductance), so the external Le is the rest of the loop's
0.223 nH.

Pads and ESD. No pad or ESD structure is in the IP or in any simulation here.
The kit's bondpad model carries no capacitance. A pad and ESD diodes at
rf_in add capacitance to ground ahead of Lb (commonly 100 fF or more), which
detunes the input match, so Lb must be retuned with them in place, and their
loss adds to the NF. The same applies at rf_out to the
output match. vcc needs its own decoupling off the IP, and the 50 ohm
environment must be kept to the pins.

What was not run
----------------

No pad, ESD, bond wire or package was simulated. lna_load, trim_dac and
strongarm_latch are not drawn, so their figures come from schematics with
estimated wire loads. The NF is a .noise estimate. The IIP3 of the model and
of the two-tone transient is for tones 50 MHz apart and was not measured
with other spacings.
