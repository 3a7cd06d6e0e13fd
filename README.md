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

RESULTS_TABLE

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
