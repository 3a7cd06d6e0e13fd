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

The IP is meant to be bonded. Its one ground, vss, carries C_E's bottom plates and every decap, so the RF loop closes on chip, and it leaves through eight paralleled downbonds. A damping resistor in series with the supply decap keeps its resonance with the bond wires from reaching the signal path, and the kit's 2 kV ESD diodes sit at both RF pads. The package testbench (benches/package.sp) puts a bond wire on every pin.

The DAC mirrors the bench reference current through degenerated sinks, so the trimmed current rests on rppd ratios and holds when supply or temperature moves after the trim. The emitter inductor Le sits between Q1's emitters (emit) and the top of R_E ∥ C_E (degen), so C_E's bottom plates are on ground and their substrate capacitance is harmless. The replica carries RRET between its emitters and the sense tap, which gives it five times the core's DC emitter return. The design is explained in doc/design_review.rst and doc/design_notes.rst, and the crossings of the ranges in doc/crossings.rst.

## Results

Every figure below comes from `signoff run signoff/finebias_lna.toml` in the run of `.ci/run` on a clean clone of 6855994 with an empty HOME, at the five corners of the specification: tt (2.5 V, 27 C), slow_cold and slow_hot (ss with wcs passives and HBTs, 2.4 V, -40 and 105 C), fast_cold and fast_hot (ff with bcs, 2.7 V, -40 and 105 C). lna_core is simulated from its extracted layout (capacitance only), and lna_load, trim_dac, strongarm_latch and rf_esd from their schematics, because only the core is drawn. signoff prints such mixed runs as "on the schematic". The ESD cells are at both RF pads in every bench. NF is a .noise estimate. The 5.2 GHz rows come from the same benches with the band pin high (benches/sp_5g2.sp, noise_5g2.sp, package_5g2.sp) and the band flips from benches/band_switch.sp. The package rows come from benches/package.sp and package_5g2.sp: a bond wire of 0.5 nH and 0.1 ohm on every pin, vss on eight coupled downbonds, and the 50 ohm ports on the board side of the RF wires. The other RF rows have ideal grounds and 50 ohm at the pads.

| Row (limit) | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21 in band, least (12 dB or more) | extracted core | 15.98 | 15.96 | 14.47 | 16.79 | 15.72 |
| NF at 5.9 GHz, .noise estimate (3.8 dB or less) | extracted core | 1.78 | 1.54 | 2.61 | 1.22 | 2.08 |
| S11 in band, greatest (-8 dB or less) | extracted core | -14.4 | -12.7 | -10.8 | -21.8 | -14.7 |
| Rollett K from 0.1 to 20 GHz, least (above 1) | extracted core | 57.5 | 49.7 | 46.9 | 77.0 | 69.4 |
| mu from 0.1 to 20 GHz, least (1 or more) | extracted core | 1.068 | 1.063 | 1.061 | 1.076 | 1.075 |
| S21 from 5.15 to 5.25 GHz, band pin high, least (12 dB or more, own row) | extracted core | 16.53 | 16.68 | 15.02 | 17.03 | 15.76 |
| S21 there gained by the switch, band pin high less low (above 0 dB, own row) | extracted core | 0.78 | 0.31 | 0.28 | 0.87 | 1.11 |
| NF at 5.2 GHz, band pin high, .noise estimate (3.8 dB or less, own row) | extracted core | 1.66 | 1.40 | 2.38 | 1.16 | 1.98 |
| S11 from 5.15 to 5.25 GHz, band pin high, greatest (-8 dB or less, own row) | extracted core | -13.5 | -17.7 | -13.2 | -12.2 | -10.0 |
| K, band pin high, least (above 1, own row) | extracted core | 81.0 | 70.1 | 66.0 | 92.9 | 84.8 |
| mu, band pin high, least (1 or more, own row) | extracted core | 1.068 | 1.063 | 1.061 | 1.076 | 1.075 |
| S21 in band in the package, least (12 dB or more, own row) | extracted core | 14.32 | 14.34 | 12.81 | 15.36 | 14.20 |
| NF at 5.9 GHz in the package (3.8 dB or less, own row) | extracted core | 1.55 | 1.34 | 2.35 | 1.02 | 1.80 |
| S11 in band in the package, greatest (-8 dB or less, own row) | extracted core | -13.8 | -12.5 | -11.1 | -18.1 | -14.7 |
| K in the package, 0.1 to 20 GHz, least (above 1, own row) | extracted core | 1.28 | 1.26 | 1.24 | 1.30 | 1.28 |
| mu in the package, 0.1 to 20 GHz, least (1 or more, own row) | extracted core | 1.068 | 1.063 | 1.061 | 1.076 | 1.075 |
| S21 from 5.15 to 5.25 GHz in the package, band pin high, least (12 dB or more, own row) | extracted core | 15.21 | 15.27 | 13.67 | 16.15 | 14.95 |
| NF at 5.2 GHz in the package, band pin high (3.8 dB or less, own row) | extracted core | 1.44 | 1.22 | 2.13 | 0.98 | 1.72 |
| S11 from 5.15 to 5.25 GHz in the package, band pin high, greatest (-8 dB or less, own row) | extracted core | -19.8 | -19.9 | -15.5 | -25.0 | -15.2 |
| K in the package, band pin high, least (above 1, own row) | extracted core | 1.28 | 1.25 | 1.28 | 1.28 | 1.29 |
| mu in the package, band pin high, least (1 or more, own row) | extracted core | 1.068 | 1.063 | 1.061 | 1.071 | 1.075 |
| DC drop across each ground downbond, uV (above 0, own row) | extracted core | 43.6 | 43.6 | 43.5 | 44.2 | 44.5 |
| VCE at the operating point, codes 0, 32, 63 and trimmed, worst of 2.4 and 2.7 V (1.5 V or less) | extracted core | 1.19 | 1.18 | 1.15 | 1.21 | 1.20 |
| VCE through power-up, trim and the -40 and -20 dBm tones (1.5 V or less) | extracted core | 1.28 | 1.16 | 1.16 | 1.44 | 1.42 |
| the same at 2.7 V (own row) | extracted core |  | 1.30 | 1.30 |  |  |
| VCE through both band flips with a -20 dBm 5.2 GHz tone (1.5 V or less, own row) | extracted core | 1.33 | 1.22 | 1.21 | 1.49 | 1.46 |
| band switch, greatest terminal voltage (3.0 V or less, own row) | extracted core | 2.50 | 2.40 | 2.39 | 2.70 | 2.70 |
| band switch, greatest drain-body voltage (1.6 V or less, own row) | extracted core | 0.87 | 0.81 | 0.77 | 0.96 | 0.93 |
| core current after trim (within 5%) | extracted core | -0.66% | -0.24% | -0.83% | +0.38% | +0.61% |
| core current before trim, mid-scale (printed) | extracted core | +0.55% | -0.24% | -2.00% | +2.84% | +1.82% |
| core current held after trim, supply and temperature moved (within 5%, own row) | extracted core | -1.50% | -2.00% | +1.53% | -1.25% | +1.61% |
| final code of the latch and SAR / code of the RF benches' search | extracted core | 31 / 31 | 32 / 32 | 33 / 33 | 30 / 30 | 31 / 31 |
| core current after a flip to 5.2 GHz, code held (within 5%, own row) | extracted core | -0.66% | -0.24% | -0.83% | +0.38% | +0.61% |
| codes between the first search and a second enable's (1 or less, own row) | extracted core | 1 | 0 | 0 | 0 | 0 |
| enable to final code, us (2 us or less) | extracted core | 0.83 | 0.83 | 0.83 | 0.83 | 0.83 |
| tone gain in transient after power-up and trim (12 dB or more) | extracted core | 15.89 | 15.84 | 14.34 | 16.73 | 15.68 |
| model NF less the transistors' NF at 5.9 GHz, absolute (0.3 dB or less) | model | 0.0002 | 0.0003 | 0.0001 | 0.0002 | 0.0000 |
| the same at 5.2 GHz, band pin high (0.3 dB or less, own row) | model | 0.0002 | 0.0002 | 0.0001 | 0.0002 | 0.0001 |
| S21 in band, least, from the model (12 dB or more, own row) | model | 15.98 | 15.96 | 14.47 | 16.79 | 15.72 |
| IIP3 at 5.9 GHz (stretch, -12 dBm or more) | model | -12.78 | -12.67 | -10.60 | -14.80 | -12.50 |
| IIP3 at 5.2 GHz, band pin high (stretch, -12 dBm or more, own row) | model | -14.02 | -14.06 | -11.97 | -15.93 | -13.52 |
| trimmed current, mean less and plus 3 sigma of 10,000 draws (within 5%, own rows) | model | -2.89 / +2.68 | -2.70 / +2.17 | -3.12 / +2.53 | -2.76 / +2.77 | -3.02 / +3.62 |

With mismatch of the bias path (20 fixed seeds, extracted core), the core current after trim lies between -2.06% and +1.84% at tt with a mean of +0.01%, and between -2.40% and +2.17% at fast_hot with a mean of +0.37% (the project's row holds the mean within 0.5%). R_half (8.5 ohm) is set from the nominal crossings at the five corners, not from the samples (doc/design_notes.rst). Before trim the sigma is 0.85% at tt. Total power after trim is 8.47 mW at tt and 2.5 V (limit 15 mW). The start-up bench limits its time step to 0.5 ns. The input-limit record (`make input-limit`, 4 ps steps) gives the tone level at which each corner reaches 1.5 V. The ESD cells change the NF by +0.008 dB at tt and -0.019 dB at slow_hot (esd_nf_cost_db of the noise bench), because their capacitance is now part of the input match with Lb at 2.5 nH. Every package row is met, but K in the package is 1.24 at slow_hot, below the 1.5 that the plan expected. K and mu stay above 1 up to 0.75 nH on each ground downbond (`make ground-sweep`, extracted core, doc/records/ground_inductance.csv).

The Python model (finebias/model.py) is built at each corner by the model testbench from block simulations in the same run, once with the band pin low and once with it high: the four-port of the core with its load, closed by Lc and Le through the noise-correlation algebra, with Lb and the ESD at both pads around it in scikit-rf; a two-tone run of the core at -45 and -40 dBm a tone in each band, where the IM3 slope is 3, for IIP3; and the DAC's code transfer with 20 seeded mismatch samples of the bias path and of the latch for the trim. Its NF agrees with the whole LNA's .noise within 0.0003 dB at 5.9 and 5.2 GHz at every corner, and it also gives the RF figures in the package and against inductor Q from 8 to 15 (`make inductor-q`). Its IIP3 meets the stretch rows' -12 dBm only at slow_hot in either band (-10.60 and -11.97 dBm) and misses by most at fast_cold (-14.80 dBm at 5.9 GHz, -15.93 dBm at 5.2 GHz). Two-tone transients of the whole LNA at the same levels (`make two-tone`, outside CI, run before R_half moved to 8.5 ohm) read -12.76 dBm at tt and -14.80 dBm at fast_cold at 5.9 GHz and -15.93 dBm at fast_cold at 5.2 GHz, and the model built in the same run agrees within 0.01 dB. Three attempts for both bands (a larger C_E, a MOS capacitor to vcc and an emitter bypass pin) are recorded in doc/design_notes.rst with why none was kept. doc/datasheet.rst gives the model's method and its records.

Blocks that are not drawn are judged on their schematics in the same run: the DAC spans -38.4% to +37.1% of its mid-scale current with a least DNL of -0.002 LSB, and the latch decides 1 mV within 4.4 ns with an offset sigma of 0.71 mV over 20 samples at tt. The SAR's self-checking bench ran with no failure, and no output is unknown after reset. The stock OpenROAD flow (flow/run_flow.sh) routes it with no violation, and its worst slack with a 5% derate is 8.835 ns of setup and 0.127 ns of hold over the slow and fast Liberty corners. Our own script for the kit's LU.b and wide-line spacing rules finds no violation in the drawn core.

The Nx sweep (same run, a bare npn13G2 at the core's current density, tt) puts Nx50 at 69.9, so the chosen Nx of 40 draws 42.8% less current for 0.048 dB more NF (stretch rows of 30% and 0.25 dB). The sweep finds Q1's total Nx in the core's netlist by its emitter, because the extraction renames the slices.

![Nx sweep](doc/nx_sweep.png)

### Which code each row is judged at

The RF, operating-point and drift benches run their own trim search on the operating point first (an ideal comparison of V(sense) with V(ref) for each trial code) and are judged at that code. The start-up bench runs the real loop (latch, SAR in d_cosim and DAC) and is judged at the code the loop finds. The start-up bench reruns the RF benches' search on its own circuit and prints both codes (fixture_code and final_code). Since R_half was set from the nominal crossings they agree at all five corners. In the mismatch samples they agree in 15 of 20 at tt and 9 of 20 at fast_hot and differ by one code elsewhere, over codes 29 to 33 (review case 19).

### Emitter route inductance

Magic extracts no inductance, so the inductance of the drawn emitter routes inside the core is estimated by hand from the layout, each strap with the metal that carries its return (layout/lna_core.md gives each segment and the formulas). The top level names it as two elements in every extracted run: lroute_emit (0.058 nH, Q1's emitters to the emit pin, with 0.024 nH of coupling to the collector feed) and lroute_degen (0.027 nH, the degen pin through C_E to vss). The lumped Le is 0.09 nH, because in a package the ground downbonds add about 0.095 nH to the emitter loop. The RF rows at half and one and a half times the route estimate are recorded in doc/crossings.rst. The input and output routes (the in and out pins) come to about 0.02 and 0.03 nH by the same hand estimate, about 1% of Lb and Lc. They are not in the simulations.

## The drawn core

lna_core is drawn by one Magic Tcl script (layout/lna_core.tcl) over the kit's KLayout PCells, taking every device size from the schematic's netlist. It is 333 by 444 um (0.148 mm²), about half of it C_E. Q1's and the replica's slices share one interdigitated array, and the R_E, R_Erep and R_ref units one row with end dummies. `signoff run signoff/lna_core.toml` passes DRC (the kit's deck), LVS and extraction, holds the core-to-replica ratio of the core alone at five corners, and catches both planted faults (a missing emitter strap in the script and R_comp typed with R_iso's length), with a last line of SIGNOFF PASS.

![lna_core layout](doc/lna_core_layout.png)

## Running it

The project needs the tools of this machine kind (ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`), the SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make setup` installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, klayout) and checks for the rest. `make` alone lists the targets, and `make bench BENCH=sp CORNER=slow_hot` runs one bench at one corner.

The main job, the whole LNA at the typical corner with every bench and the model printing their figures:

    make setup typical

The tests, pytest and then the whole sign-off of both configurations (this is what CI runs):

    make setup test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Both configurations end in SIGNOFF PASS in `.ci/run`, which took 23.8 minutes on 8 cores on a clean clone with an empty HOME (run of 6855994). signoff/pending, which CI prints (`make pending`), holds what is not met: the stretch rows on IIP3 in both bands, which gate nothing. The crossings of the ranges run outside CI with `make crossings`.

Records too long for CI are make targets, and each writes its table even when a run fails: `make model-sweep` (the model over supply and temperature), `make model-corners` (the whole model at the five corners with its trim distribution), `make two-tone` (two-tone transients of the whole LNA beside the model, at tt and fast_cold in the 5.9 GHz band and at fast_cold in the 5.2 GHz band), `make inductor-q` (the model's NF and S21 in both bands against inductor Q from 8 to 15), `make power-order` (the start-up with either rail up 1 us before the other), `make ground-sweep` (the largest ground-downbond inductance that keeps K and mu above 1), `make input-limit` (the largest 5.9 GHz tone with every HBT at 1.5 V or less), `make route-inductance` (the RF rows with the emitter routes at half and one and a half times their estimate) and `make plots` (the datasheet's curves on transistors). `make flow` runs the SAR through the stock OpenROAD flow by itself, and `make datasheet-tables` writes the datasheet's tables from the last sign-off run and the records. The planted faults of the whole LNA are the de-Q resistor typed ten times too short (caught by the model's gain row), the SAR's keep decision inverted (caught by the logic bench) the top level written with its ground named gnd, which ngspice joins to node 0 (caught by the package bench's ground_return row), and the band switch's gate wired to the band pin at the logic level in place of the level shifter's output (caught by the band_switch_gain row).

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
