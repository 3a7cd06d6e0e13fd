# finebias-lna

finebias-lna is a 5.9 GHz low-noise amplifier for the V2X band (5.85 to 5.925 GHz), hard IP on IHP SG13G2. An emitter-degenerated npn13G2 cascode with a deliberately undersized input device drives a Q-10 tank matched to 50 ohm. A replica mirror sets the 2.5 mA core current from a 6-bit DAC, and at power-up a StrongARM latch and a SAR trim that current against a bench reference. A static pin, band, switches a capacitor into the collector tank for a second band at 5.15 to 5.25 GHz.

```
 vcc ─┬──────────────┬─ R_feed 190 ─┬─ Lc ∥ rsil ─┬─ cmim ──┬─ rf_out (pad, ESD)
      │ cascode-base │              └ 10 pF       │         └ 1.5 k
      │ stack + decap│                            └ C_band ─ hv switch to vss ◄─ band (level-shifted)
      │              └──────────────────────────── Q2
      └ R_damp ─ C_vcc (25 pF)
 rf_in (pad, ESD) ─ Lb ── Cb ─┬─ Q1 (8 x Nx=5)
                              │   └ emit ─ Le ─ degen ─ R_E ∥ C_E (101 pF, bottom plates on vss) ─ vss
                            R_iso (5 k)
                              │ bias line, decoupled
 iref ─ trim_dac ─ ibias ─────┴─ replica (8 x Nx=1) ─ RRET ─ sense ─ R_Erep ─ vss
          │  ▲ code[5:0]                                           │
          └─ ref ─ R_ref ─ vss                                     │
                   └ ref_tap (Kelvin, R_tap) ─ strongarm_latch ───┘─ comp ─ trim_sar (SystemVerilog)
 one ground (vss) for C_E and every decap, bonded through eight downbonds
```

The datasheet, written for an engineer who integrates the IP, is doc/datasheet.rst.

The IP is meant to be bonded. Its one ground, vss, carries C_E's bottom plates and every decap, so the RF loop closes on chip, and it leaves through eight paralleled downbonds. A damping resistor in series with the supply decap keeps its resonance with the bond wires from reaching the signal path, and the kit's 2 kV ESD diodes sit at both RF pads. The package testbench (benches/package.sp) puts a bond wire on every pin but comp.

The DAC mirrors the bench reference current through degenerated sinks, so the trimmed current rests on rppd ratios and holds when supply or temperature moves after the trim. The emitter inductor Le sits between Q1's emitters (emit) and the top of R_E ∥ C_E (degen), so C_E's bottom plates are on ground and their substrate capacitance is harmless. The replica carries RRET between its emitters and the sense tap, which gives it five times the core's DC emitter return. The design is explained in doc/design_review.rst and doc/design_notes.rst, and the crossings of the ranges in doc/crossings.rst.

## Results

Every figure below comes from `signoff run signoff/finebias_lna.toml` in the run of `.ci/run` on a clean clone of f4025a7 with an empty HOME, at the five corners of the specification: tt (2.5 V, 27 C), slow_cold and slow_hot (ss with wcs passives and HBTs, 2.4 V, -40 and 105 C), fast_cold and fast_hot (ff with bcs, 2.7 V, -40 and 105 C). Every analog cell is drawn and simulated from its extracted layout (capacitance only): lna_core, strongarm_latch from Magic's extraction, rf_esd from the netlist that layout/rf_esd_netlist.py makes from its GDS, and trim_dac and lna_load from Magic's extraction with their parallel units merged (layout/merge_units.py). signoff prints the runs as "on the schematic" only because the kit's standard cells that drive the SAR's outputs are schematics. NF is a .noise estimate. The 5.2 GHz rows come from the same benches with the band pin high, and the package rows from benches/package.sp and package_5g2.sp (0.5 nH and 0.1 ohm on every pin but comp, vss on eight coupled downbonds). The top level names the route resistances and wire loads between the cells from the floorplan (doc/floorplan.png).

| Row (limit) | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21 in band, least (12 dB or more) | extracted | 16.15 | 16.05 | 14.54 | 17.02 | 15.97 |
| NF at 5.9 GHz, .noise estimate (3.8 dB or less) | extracted | 1.83 | 1.59 | 2.67 | 1.26 | 2.13 |
| S11 in band, greatest (-8 dB or less) | extracted | -14.1 | -12.2 | -10.6 | -23.2 | -15.4 |
| Rollett K from 0.1 to 20 GHz, least (above 1) | extracted | 56.3 | 48.5 | 45.8 | 75.6 | 68.4 |
| mu from 0.1 to 20 GHz, least (1 or more) | extracted | 1.068 | 1.063 | 1.061 | 1.076 | 1.075 |
| S21 from 5.15 to 5.25 GHz, band pin high, least (12 dB or more, own row) | extracted | 16.56 | 16.80 | 15.22 | 16.98 | 15.70 |
| S21 there gained by the switch (above 0 dB, own row) | extracted | 0.44 | 0.12 | 0.10 | 0.48 | 0.63 |
| NF at 5.2 GHz, band pin high (3.8 dB or less, own row) | extracted | 1.70 | 1.44 | 2.42 | 1.19 | 2.02 |
| S11 from 5.15 to 5.25 GHz, band pin high, greatest (-8 dB or less, own row) | extracted | -14.5 | -18.7 | -13.9 | -13.0 | -10.6 |
| S21 in band in the package, least (12 dB or more, own row) | extracted | 14.36 | 14.37 | 12.84 | 15.38 | 14.22 |
| NF at 5.9 GHz in the package (3.8 dB or less, own row) | extracted | 1.58 | 1.37 | 2.38 | 1.05 | 1.83 |
| S11 in band in the package, greatest (-8 dB or less, own row) | extracted | -13.7 | -12.4 | -11.2 | -17.5 | -14.9 |
| K in the package, least (above 1, own row) | extracted | 1.21 | 1.24 | 1.22 | 1.23 | 1.21 |
| S21 at 5.2 GHz in the package, band pin high, least (12 dB or more, own row) | extracted | 15.18 | 15.27 | 13.72 | 16.06 | 14.87 |
| K in the package, band pin high, least (above 1, own row) | extracted | 1.24 | 1.23 | 1.25 | 1.23 | 1.24 |
| VCE at the operating point, worst of 2.4 and 2.7 V (1.5 V or less) | extracted | 1.19 | 1.18 | 1.15 | 1.21 | 1.20 |
| VCE through power-up, trim and the -40 and -20 dBm tones (1.5 V or less) | extracted | 1.18 | 1.05 | 1.05 | 1.35 | 1.33 |
| VCE through both band flips with a -20 dBm 5.2 GHz tone (1.5 V or less, own row) | extracted | 1.23 | 1.11 | 1.10 | 1.40 | 1.37 |
| core current after trim (within 5%) | extracted | -0.45% | -0.04% | -0.65% | +0.61% | +0.82% |
| core current held after trim, supply and temperature moved (within 5%, own row) | extracted | -1.30% | -1.82% | +1.73% | -1.05% | +1.85% |
| tone gain in transient after power-up and trim (12 dB or more) | extracted | 16.04 | 15.91 | 14.40 | 16.88 | 15.92 |
| DAC span below mid-scale, % (35 or more) | extracted | 38.4 | 38.4 | 38.4 | 38.4 | 38.4 |
| latch decision with 1 mV, ns (10 or less) | extracted | 4.18 | 5.65 | 6.79 | 2.67 | 3.53 |
| latch kickback on the filtered inputs, mV (0.1 or less, own row) | extracted | 0.018 | 0.041 | 0.038 | 0.040 | 0.048 |
| IIP3 at 5.9 GHz (stretch, -12 dBm or more) | model | -12.72 | -12.60 | -10.56 | -14.74 | -12.45 |
| IIP3 at 5.2 GHz, band pin high (stretch, own row) | model | -13.97 | -13.98 | -11.92 | -15.88 | -13.49 |

With mismatch of the bias path (20 fixed seeds, every cell extracted), the core current after trim lies between -1.69% and +1.82% at tt with a mean of +0.17%, and between -1.68% and +2.43% at fast_hot with a mean of +0.70% (sd 1.11%, standard error of the mean 0.25%). The project's row holds the mean within 0.5%, so the fast_hot mean is open in signoff/pending: R_half (8.5 ohm) stays set from the nominal crossings, where the model's mean over 10,000 draws lies from -0.29% (slow_hot) to +0.29% (fast_hot), and is not refitted to this draw (doc/design_notes.rst, review case 38). Before trim the sigma is 0.85% at tt. Total power after trim is 8.49 mW at tt and 2.5 V (limit 15 mW). The fast_hot samples run on benches/startup_search.sp, which ends after the search. In the package the input limit at fast_cold and 2.7 V is -15.5 dBm at the board (`make input-limit-package`, doc/records/input_limit_package.csv); the bare input-limit record predates the drawn cells and was not rerun.

The Python model (finebias/model.py) is built at each corner by the model testbench from block simulations in the same run, once with the band pin low and once with it high: the four-port of the core with its load, closed by Lc and Le through the noise-correlation algebra, with Lb and the ESD at both pads around it in scikit-rf; a two-tone run of the core at -45 and -40 dBm a tone in each band, where the IM3 slope is 3, for IIP3; and the DAC's code transfer with 20 seeded mismatch samples of the bias path and of the latch for the trim. Its NF agrees with the whole LNA's .noise within 0.0003 dB at 5.9 and 5.2 GHz at every corner, and it also gives the RF figures in the package and against inductor Q from 8 to 15 (`make inductor-q`). Its IIP3 meets the stretch rows' -12 dBm only at slow_hot in either band (-10.60 and -11.97 dBm) and misses by most at fast_cold (-14.80 dBm at 5.9 GHz, -15.93 dBm at 5.2 GHz). Two-tone transients of the whole LNA at the same levels (`make two-tone`, outside CI, run before R_half moved to 8.5 ohm) read -12.76 dBm at tt and -14.80 dBm at fast_cold at 5.9 GHz and -15.93 dBm at fast_cold at 5.2 GHz, and the model built in the same run agrees within 0.01 dB. Three attempts for both bands (a larger C_E, a MOS capacitor to vcc and an emitter bypass pin) are recorded in doc/design_notes.rst with why none was kept. doc/datasheet.rst gives the model's method and its records.

Each drawn cell is also signed off alone in its own configuration (signoff/CELL.toml, layout/README.md), each ending in SIGNOFF PASS in the same CI run: rf_esd's pad reads 118 to 124 fF and 0.57 to 0.66 ohm at 5.9 GHz, lna_load's tank stays within 2.5% of its schematic in both bands, the DAC's DNL is within 0.003 LSB over 64 codes at every corner and -0.11 LSB or better in all 20 samples, and the latch's offset sigma is 0.72 mV over 20 samples (0.71 mV on the schematic) with its kickback at 0.048 mV or less. The SAR's self-checking bench ran with no failure, and no output is unknown after reset. The stock OpenROAD flow (flow/run_flow.sh) routes it with no violation, and its worst slack with a 5% derate is 8.835 ns of setup and 0.127 ns of hold over the slow and fast Liberty corners. Our own script for the kit's LU.b and wide-line spacing rules finds no violation in any of the five drawn cells.

The Nx sweep (same run, a bare npn13G2 at the core's current density, tt) puts Nx50 at 69.9, so the chosen Nx of 40 draws 42.8% less current for 0.048 dB more NF (stretch rows of 30% and 0.25 dB). The sweep finds Q1's total Nx in the core's netlist by its emitter, because the extraction renames the slices.

![Nx sweep](doc/nx_sweep.png)

### Which code each row is judged at

The RF, operating-point and drift benches run their own trim search on the operating point first (an ideal comparison of V(sense) with V(ref) for each trial code) and are judged at that code. The start-up bench runs the real loop (latch, SAR in d_cosim and DAC) and is judged at the code the loop finds. The start-up bench reruns the RF benches' search on its own circuit and prints both codes (fixture_code and final_code). Since R_half was set from the nominal crossings they agree at all five corners. In the mismatch samples they agree in 15 of 20 at tt and 9 of 20 at fast_hot and differ by one code elsewhere, over codes 29 to 33 (review case 19).

### Emitter route inductance

Magic extracts no inductance, so the inductance of the drawn emitter routes inside the core is estimated by hand from the layout, each strap with the metal that carries its return (layout/lna_core.md gives each segment and the formulas). The top level names it as two elements in every extracted run: lroute_emit (0.058 nH, Q1's emitters to the emit pin, with 0.024 nH of coupling to the collector feed) and lroute_degen (0.027 nH, the degen pin through C_E to vss). The lumped Le is 0.09 nH, because in a package the ground downbonds add about 0.095 nH to the emitter loop. The RF rows at half and one and a half times the route estimate are recorded in doc/crossings.rst. The input and output routes (the in and out pins) come to about 0.02 and 0.03 nH by the same hand estimate, about 1% of Lb and Lc. They are not in the simulations.

## The drawn cells

Every analog cell is drawn by a Magic Tcl script of its own (layout/), over the kit's KLayout PCells, taking every device size from the schematic's netlist, and the floorplan below places the five cells and the SAR macro side by side (0.52 mm² of outline). lna_core is 333 by 444 um, about half of it C_E, with Q1's and the replica's slices in one interdigitated array and the latch's Kelvin tap at R_ref. `signoff run signoff/lna_core.toml` passes DRC (the kit's deck), LVS and extraction, holds the core-to-replica ratio of the core alone at five corners, and catches both planted faults, with a last line of SIGNOFF PASS.

![floorplan](doc/floorplan.png)

![lna_core layout](doc/lna_core_layout.png)

## Running it

The project needs the tools of this machine kind (ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`), the SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make setup` installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, klayout) and checks for the rest. `make` alone lists the targets, and `make bench BENCH=sp CORNER=slow_hot` runs one bench at one corner.

The main job, the whole LNA at the typical corner with every bench and the model printing their figures:

    make setup typical

The tests, pytest and then the whole sign-off of both configurations (this is what CI runs):

    make setup test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. In `.ci/run` on a clean clone of f503aac with an empty HOME (30.6 minutes on 8 cores, over the 30 minutes aimed at), the five cells' configurations (signoff/lna_core.toml, lna_load, trim_dac, strongarm_latch, rf_esd) end in SIGNOFF PASS, and the whole IP's ends in SIGNOFF OPEN: every row holds at every corner except the trimmed mean at fast_hot, which is listed in signoff/pending, and all three of its planted faults are caught. signoff/pending, which CI prints (`make pending`), holds what is not met: that mean and the stretch rows on IIP3 in both bands, which gate nothing. The crossings of the ranges run outside CI with `make crossings`.

Records too long for CI are make targets, and each writes its table even when a run fails: `make model-sweep` (the model over supply and temperature), `make model-corners` (the whole model at the five corners with its trim distribution), `make two-tone` (two-tone transients of the whole LNA beside the model, at tt and fast_cold in the 5.9 GHz band and at fast_cold in the 5.2 GHz band), `make inductor-q` (the model's NF and S21 in both bands against inductor Q from 8 to 15), `make power-order` (the start-up with either rail up 1 us before the other), `make ground-sweep` (the largest ground-downbond inductance that keeps K and mu above 1 at fast_cold and slow_hot with the band pin low), `make input-limit` (the largest 5.9 GHz tone with every HBT at 1.5 V or less), `make route-inductance` (the RF rows with the emitter routes at half and one and a half times their estimate) and `make plots` (the datasheet's curves on transistors). `make flow` runs the SAR through the stock OpenROAD flow by itself, and `make datasheet-tables` writes the datasheet's tables from the last sign-off run and the records. The planted faults of the whole LNA are the de-Q resistor typed ten times too short (caught by the model's gain row), the SAR's keep decision inverted (caught by the logic bench) the top level written with its ground named gnd, which ngspice joins to node 0 (caught by the package bench's ground_return row), and the band switch's gate wired to the band pin at the logic level in place of the level shifter's output (caught by the band_switch_gain row).

| Path | Contents |
|---|---|
| xschem/ | leaf schematics of lna_core, lna_load, trim_dac, strongarm_latch and rf_esd, each typed out by the Python script beside it |
| spice/ | top level finebias_lna and the Q-10 inductor model |
| layout/ | the core's Magic script, its PCell export and plot scripts |
| rtl/ | trim_sar and its d_cosim wrapper |
| benches/ | ngspice testbenches, the RTL bench script and the shared fixture |
| finebias/ | noise-parameter extractor, Nx sweep and plot, the model and its testbench, the records and datasheet scripts, and the kit-rule script |
| flow/ | the SAR's OpenROAD configuration, constraints and run script |
| records/ | configurations of the records that run outside CI |
| doc/ | the datasheet, the design review and notes, the crossings and the plots |
| crossings/ | the crossings configuration and its table script |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
