Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by
hand. The table below keeps each finding with the fix that went into the first
cut and the test or run that covers it. A second review of the plan, also done
by reading alone, added cases 12 to 14.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bypassed emitter (R_E parallel C_E) puts a negative resistance in
       series with the base below the band. At fast_cold, 0.3 to 2 GHz, with
       C_E of 30 to 60 pF and R_iso of 5 to 10 kohm, Re(Yin) is near -3e-4 S and
       K and mu fall below 1.
     - serious
     - C_E is 101 pF (16 cap_cmim of 65 um square) and R_iso is 5 kohm from the
       bias line, which is decoupled by 7.5 pF.
     - ``sp`` bench, rows rollett_k and stability_mu at every corner, with a
       sweep of 60 points a decade from 0.1 to 20 GHz.
   * - 2
     - A resistor given temp= in ngspice makes its noise at 290 K + tnom -
       273.15 K, so every NF reads 0.2 to 0.3 dB high and the Nx fit's Fmin
       takes the whole error.
     - serious
     - Source and load are noiseless (noisy=0) and
       NF = 10 log10(1 + inoise^2 / (4 k 290 Rs)), in benches/nf_measure.inc,
       which the noise bench includes.
     - tests/test_nf_pad.py runs that include on matched pads of 6 and 10 dB
       at 290 K and 378.15 K and checks F = 1 + (L - 1) T / 290 to 0.02%.
       Row nf_5g9.
   * - 3
     - The SAR keeps a bit whenever the current is low, so it truncates and its
       error lies between -1 LSB and 0, not within half an LSB. At tt with
       mismatch the budget reaches 4.8% against 5%.
     - serious
     - R_ref is five R_Erep units plus 12.7 ohm, half an LSB above the ratio.
     - Rows core_current_trimmed and core_current_mismatch. The logic bench
       checks that the search returns the largest code below the target.
   * - 4
     - The mismatch tail leaves almost no margin when the worst of 20 samples
       is taken at 2.3 sigma.
     - serious
     - Q1 is eight Nx=5 instances and the replica eight Nx=1 instances, with
       0.2 V across R_E and R_Erep.
     - Row core_current_mismatch (20 samples at tt) and the project's row
       core_current_mismatch_fast_hot (20 samples at fast_hot).
   * - 5
     - Kickback lands on very unequal source impedances (35 ohm on the sense
       side, 308 ohm with 1 pF on the reference side), so the reference input
       jumps about 65 mV through a decision and the code ends several LSB high.
     - serious
     - Equal rppd and cap_cmim filters on both latch inputs.
     - benches/latch.sp (kickback residue and a 1 mV decision at slow_cold).
       Row core_current_trimmed at every corner.
   * - 6
     - A DAC that scales with its own vcc-fed reference corrects only a 26%
       shortfall with a range of plus and minus 35%, and at slow_cold the
       search would end at the top code.
     - serious
     - The DAC range is 0.65 to 1.45 of its nominal current (LSB 1.27%), and
       the reference now comes from the bench current (case 12), so the
       untrimmed ratio stays near 1 at every corner.
     - Stretch row untrimmed_corners at every corner, and the final code that
       the start-up bench prints.
   * - 7
     - VCE2 peaks at fast_hot with code 63, not at fast_cold, because VBE falls
       as the part warms. A 1.45 V target would reach 1.50 to 1.53 V.
     - serious
     - The cascode-base stack is two diode drops under a 0.62 divider, which
       splits VCE between Q1 and Q2. The highest VCE at the operating point is
       1.34 V (op bench, schematic, slow_hot at 2.7 V and code 63, on Q2).
       The start-up tone is -40 dBm.
     - Rows vce_op (codes 0, 32, 63 and trimmed, at 2.4 and 2.7 V) and
       vce_startup at every corner.
   * - 8
     - A NAND SR latch holds nothing behind a PMOS-input StrongARM whose
       outputs reset low, so every reset half period reads comp = 1.
     - minor
     - NOR SR latch.
     - benches/latch.sp, and the start-up bench, whose final code agrees with
       the operating-point search of the RF benches to within one LSB.
   * - 9
     - The NF budget left out hot resistor noise and R_iso. At slow_hot Lb
       alone costs 1.1 dB at 378 K.
     - minor
     - Resistor lines scaled by 378/290 and R_iso given its own line in the
       budget.
     - Row nf_5g9 at slow_hot.
   * - 10
     - With a large Q1 the Miller capacitance holds Re(Zin) from Le near
       35 ohm, and Cex is not needed.
     - minor
     - Match sized with Lb's resistance, no Cex.
     - Row s11_band at every corner.
   * - 11
     - The cascode-base stack behaves as a divider, so VCE1 follows vcc rather
       than VBE.
     - minor
     - Kept on purpose: two diode drops under a 6.1 and 9.9 kohm divider
       split VCE between Q1 and Q2 as vcc moves.
     - Row vce_op prints the VCE of every HBT.
   * - 12
     - With the DAC reference taken from vcc through an rppd, a part trimmed
       at 2.4 V that then sees 2.7 V draws about 19% more core current (hand
       calculation with VGS near 0.8 V), and a
       part trimmed cold drifts further when it warms. Every bench trims and
       measures at one supply and temperature, so no row sees it.
     - serious
     - The DAC mirrors the bench reference current through an NMOS diode
       whose source sits on R_ref, and each sink is degenerated by an rppd at
       the same voltage. The trimmed current then rests on resistor ratios.
     - The project's row core_current_drift
       (drift bench: trim at the corner, then hold the code and move to every
       end of 2.4 to 2.7 V and -40 to 105 C).
   * - 13
     - The mismatch budget, recomputed at fast_hot, reaches about -5.4%,
       because degeneration is weaker at 105 C and an LSB of a vcc-fed DAC
       grows with the untrimmed ratio. The 20 samples ran at tt alone.
     - serious
     - Eight Q1 and eight replica instances, and an LSB that no longer scales
       with the untrimmed ratio (case 12).
     - The project's row core_current_mismatch_fast_hot, 20 samples.
   * - 14
     - No bench holds the binding RF and bias rows to the extracted core, so a
       layout that adds emitter resistance or base capacitance could miss NF
       or S11 while the schematic benches pass.
     - serious
     - Not built yet. The core's configuration of kind analog must place the
       extracted core in the complete LNA for the sp, noise, op and start-up
       benches at every corner.
     - Pending row layout-lna_core.
