# finebias-lna

finebias-lna is a 5.9 GHz low-noise amplifier for the V2X band (5.85 to 5.925 GHz), hard IP on IHP SG13G2. An emitter-degenerated npn13G2 cascode with a deliberately undersized input device drives a Q-10 tank matched to 50 ohm. A replica mirror sets the 2.5 mA core current from a 6-bit DAC, and at power-up a StrongARM latch and a SAR trim that current against a bench reference.

```
 vcc ──────────┬──────────────────────────────┬──────────────────────
               │ cascode-base stack + decap   Lc ∥ rsil ── cmim ── rf_out
 rf_in ─ Lb ── Cb ─┬─ Q1 (8 x Nx=5) ─ Q2 ─────┘
                   │  └ R_E ∥ C_E (101 pF) ── Le ── gnd
                 R_iso (5 k)
                   │ bias line, decoupled
 iref ─ trim_dac ─ ibias ─┴─ replica (8 x Nx=1) ─ R_Erep ─ gnd     sense ─┐
          │  ▲ code[5:0]                                       strongarm_latch ─ comp ─ trim_sar
          └─ ref ─ R_ref ─ gnd                                        ref ─┘      (SystemVerilog)
```

The DAC mirrors the bench reference current through degenerated sinks, so the trimmed current rests on rppd ratios and holds when supply or temperature moves after the trim. The design is explained in doc/design_review.rst and doc/design_notes.rst.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by `signoff run signoff/finebias_lna.toml` at the five corners of the specification: tt (2.5 V, 27 C), slow_cold and slow_hot (ss with wcs passives and HBTs, 2.4 V, -40 and 105 C), fast_cold and fast_hot (ff with bcs, 2.7 V, -40 and 105 C). NF is a .noise estimate.

| Row (limit) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21 in band, least (12 dB or more) | 16.05 | 15.95 | 14.90 | 16.35 | 15.77 |
| NF at 5.9 GHz, .noise estimate (3.8 dB or less) | 1.68 | 1.47 | 2.39 | 1.19 | 1.95 |
| S11 in band, greatest (-8 dB or less) | -23.3 | -20.8 | -20.0 | -12.4 | -14.6 |
| Rollett K from 0.1 to 20 GHz, least (above 1) | 51.2 | 45.9 | 34.5 | 80.7 | 61.2 |
| mu from 0.1 to 20 GHz, least (1 or more) | 1.068 | 1.062 | 1.061 | 1.076 | 1.075 |
| VCE at the operating point, codes 0, 32, 63 and trimmed, 2.4 and 2.7 V (1.5 V or less) | 1.30 | 1.31 | 1.34 | 1.32 | 1.33 |
| VCE through power-up, trim and tone (1.5 V or less) | 1.27 | 1.26 | 1.28 | 1.32 | 1.32 |
| core current after trim (within 5%) | -0.37% | -1.04% | -1.67% | -0.47% | +0.06% |
| core current before trim, mid-scale (printed) | -0.37% | -1.04% | -2.83% | +1.96% | +1.25% |
| core current held after trim, supply and temperature moved (within 5%, own row) | -2.44% | -2.83% | -1.67% | -2.29% | -1.10% |
| enable to final code (2 us or less) | 0.83 us | 0.83 us | 0.83 us | 0.83 us | 0.83 us |
| tone gain in transient after power-up and trim (12 dB or more) | 15.98 | 15.83 | 14.83 | 16.37 | 15.71 |

With mismatch of the bias path (20 fixed seeds), the core current after trim lies between -3.37% and +0.93% at tt and between -3.45% and +1.38% at fast_hot; before trim its sigma is 0.99% at tt. Total power after trim is 8.50 mW at tt and 2.5 V (limit 15 mW). The Nx sweep puts Nx50 at 69.9, so the chosen Nx of 40 draws 42.8% less current for 0.048 dB more NF (stretch rows of 30% and 0.25 dB). The SAR's self-checking bench ran 5064 checks with no failure, and no output is unknown after reset. The start-up bench limits its time step to 0.5 ns; a rerun of it at tt with a 20 ps limit, outside CI, read the same code, core current and power and a tone gain of 15.98 dB against 15.98 dB. The model, the SAR's OpenROAD flow and the layout are not built yet, so their rows stand in signoff/pending.

The Nx sweep behind the input device (`make nx-plot`, schematic, tt):

![Nx sweep](doc/nx_sweep.png)

## Running it

The project needs the tools of this machine kind (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys), the SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make setup` installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) and checks for the rest.

The main job, the whole LNA at the typical corner with every bench printing its figures:

    make setup typical

The tests, pytest and then the whole sign-off (this is what CI runs):

    make setup test

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until every part is built the run ends in `SIGNOFF OPEN`, and the rows and parts still open are listed in signoff/pending, which CI prints (`make pending`).

| Path | Contents |
|---|---|
| xschem/ | leaf schematics of lna_core, lna_load, trim_dac and strongarm_latch, each typed out by the Python script beside it |
| spice/ | top level finebias_lna and the Q-10 inductor model |
| rtl/ | trim_sar and its d_cosim wrapper |
| benches/ | ngspice testbenches, the RTL bench script and the shared fixture |
| finebias/ | noise-parameter extractor, Nx sweep and plot |
| tests/ | pytest, with inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
