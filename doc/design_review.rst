Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by
hand. The table below keeps each finding with the fix that went into the first
cut and the test or run that covers it. A second review of the plan, also done
by reading alone, added cases 12 to 14. A review of the first cut, which reran
single benches, added cases 15 to 19, and a review of the changed plan added
cases 20 to 23. A review of the drawn and modelled IP added cases 27 to 30, and
a review of the plan for the package and the second band added cases 31 to 35.
A review of the IP in its package added cases 36 to 38, and a review of the plan
for drawing every cell added cases 39 to 43. Cases 44 to 49 come from a review
of a proposed emitter bypass pin, which reran copies of the sign-off decks with
the pin in place. The pin was not built because of them.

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
     - lna_core is drawn, and signoff/finebias_lna.toml gives it its layout
       key, so every bench of the whole LNA simulates the extracted core
       (capacitance only) at every corner.
     - Every row of signoff/finebias_lna.toml, judged on the extracted core.

Review of the first cut and of the changed plan
-----------------------------------------------

One reviewer read the landed first cut and reran single benches at single
corners to show each case (15 to 19). The plan was then changed for cases 15,
17 and 18, and a reviewer who had no part in it read the specification and
the changed plan and worked the cases by hand (20 to 23).

The circuit that was built departs from that plan in its values: a
cascode-base ratio of 0.52 and 150 ohm in Lc's feed, where the plan had about
0.65 and 100 ohm, because Q1's avalanche at 0.65 moved the trim 1.2% at
fast_hot (doc/design_notes.rst). One reviewer who had no part in it read the
specification and the change (then at 0.57 and 120 ohm) after it was first
simulated and before sign-off, and reran single benches. Its three findings
are cases 24 to 26, and the values were changed once more for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - C_E's bottom plate sat on the top of Le, so about 0.48 pF of plate to
       substrate resonated with Le near 15 GHz. With that capacitance added to
       the sp bench, K read -20.9 at tt.
     - serious
     - The emitter return runs Q1's emitters, Le, then R_E parallel C_E to
       gnd, and every C_E plate has its Metal5 bottom plate on gnd. The
       remaining bottom plates of the core sit on gnd too, except CB's (on
       Q1's base, about 11 fF), and the load's series capacitor carries a
       1.4 fF estimate on rf_out.
     - Rows rollett_k and stability_mu at every corner with the extracted
       core: K at least 19.5 and mu at least 1.061 from 0.1 to 20 GHz.
   * - 16
     - The drawn emitter routes add inductance to Le that Magic does not
       extract. 0.1 nH in series with C_E cost about 1 dB of S21 at slow_hot.
     - serious
     - The emitter loop is estimated from the drawn geometry as flat straps
       (layout/lna_core.md has each segment): 0.031 nH from Q1's emitters to
       the emit pin and 0.072 nH from degen through C_E to ground. Both are
       named inductors in the top level (lroute_emit, lroute_degen) and the
       lumped Le is the rest of the 0.223 nH loop. Both were estimated again
       with their return path (case 30).
     - Rows s21_band, s11_band and nf_5g9 with the extracted core and those
       elements, at every corner.
   * - 17
     - The VCE rows saw only a -40 dBm tone. A -20 dBm tone took Q2 to
       1.58 V at fast_cold.
     - serious
     - The start-up bench follows its -40 dBm tone with 20 ns at -20 dBm,
       and vce_peak_v covers the whole run. Q2's DC point is lowered by
       120 ohm in Lc's feed, decoupled by 10 pF at Lc.
     - Row vce_startup at every corner.
   * - 18
     - Le's loss resistor sat in the core's DC emitter return with nothing
       to match it in the replica, so the trim was centred about 1% low.
     - serious
     - RRET (rsil) sits between the replica's emitters and the sense tap.
       With the replica's return metal (0.868 ohm) it makes five times the
       core's return, which is Le's loss and the core's metal (0.380 ohm),
       by hand calculation from the drawn layout: 3.26 ohm for the first
       Le of 0.12 nH (0.445 ohm), now 2.70 ohm for the 0.09 nH Le of case 28
       (0.334 ohm). R_half is centred on the simulated trim of the extracted
       core (11.1 ohm since the pads were added, doc/design_notes.rst).
     - Rows core_current_mismatch, core_current_mismatch_fast_hot and the
       project's row core_current_mismatch_mean (20 samples at tt and
       fast_hot).
   * - 19
     - The RF, op and drift benches trim with an ideal comparison, which may
       land one code away from the real loop.
     - minor
     - The README states that the RF, op and drift rows are judged at the
       code of the operating-point search, and the start-up bench prints
       that code (fixture_code) beside the latch and SAR's own (final_code).
     - Start-up bench at every corner.
   * - 20
     - No cascode-base ratio alone met the headroom bounds, because Q2's VBE
       runs 50 to 80 mV above the stack diodes'.
     - serious
     - 150 ohm in Lc's feed and a ratio of 0.52. At the trimmed code Q2 sits
       at 1.05 V or less at 2.7 V at every corner (op bench, extracted
       core). At code 0 it reaches 1.16 V, above the 1.10 V bound, which we
       kept (case 24).
     - Op bench, which prints VCE of Q1 and Q2 at codes 0, 32, 63 and
       trimmed at 2.4 and 2.7 V, and row vce_startup.
   * - 21
     - The slow corners ran the start-up bench at 2.4 V only, where Q2's
       highest DC point is at slow process and 2.7 V.
     - serious
     - The start-up bench also runs at 2.7 V at slow_cold and slow_hot.
     - The project's row vce_startup_high_supply.
   * - 22
     - Q1's avalanche current grows as Q1 takes the supply excess, and the
       trim cannot see it.
     - serious
     - VCE1 at the trimmed code is 1.13 V or less at 2.7 V (1.30 V bound)
       and 0.90 V at slow_cold and 2.4 V (0.9 V bound), op bench with the
       extracted core. The drift bench prints the drops across R_iso and
       R_comp, which are equal when Q1's base current is five times the
       replica's.
     - Drift bench and row core_current_mismatch_mean at fast_hot.
   * - 23
     - The five-times return resistance needed a fixed place and value.
     - minor
     - Between the replica's emitters and the sense tap, sized from the
       final Le and the drawn metal (case 18).
     - Row core_current_mismatch_mean.
   * - 24
     - The reason first given for Q2's code-0 departure was wrong: VCE1 does
       not depend on the feed resistor, so a larger one lowers Q2 alone. A
       -20 dBm tone at code 0 took Q2 to 1.42 V at fast_cold and 2.7 V
       (120 ohm), which the start-up row, run at the trimmed code, does not
       see.
     - minor
     - The feed went from 120 to 150 ohm, which lowers Q2 at code 0 to
       1.16 V at worst at 2.7 V. Meeting 1.10 V would take about 185 ohm and
       leave Q2 near 0.6 V at slow_cold, 2.4 V and code 63, so the departure
       is kept. The -20 dBm tone held at code 0 now peaks at 1.43 V at
       fast_cold and 2.7 V (run once outside CI).
     - Op bench (vce_q2_code_0 at 2.7 V at every corner) and row vce_op.
   * - 25
     - The VCE1 floor of 0.9 V at slow_cold and 2.4 V is met only at the
       trimmed code. At code 63 VCE1 is 0.80 V there and 0.74 V at slow_hot
       and 2.4 V.
     - minor
     - Declared here as an unmet plan bound. No row was shown to suffer, and
       the trim lands on codes 29 to 34 at every corner and sample run.
     - Op bench (vce_q1_min_v at 2.4 V).
   * - 26
     - The plan's ceiling of 1.30 V on VCE1 does not hold the trim's ratio
       line: at 1.27 V the fast_hot crossing was +1.77%.
     - minor
     - The verified bound is VCE1 of 1.13 V or less at the trimmed code and
       2.7 V, with the trimmed mean at fast_hot at +0.35% over 20 samples.
     - Row core_current_mismatch_mean at fast_hot.
   * - 27
     - Every block's ground port was named gnd, which ngspice joins to node 0
       even as a subcircuit port, so every ground return was ideal and no
       testbench could put a package in series with it.
     - serious
     - Every cell, the extracted core's pins, the top level and the layout
       labels name the ground vss. Only the testbenches use node 0.
     - The project's row ground_return (the DC drop across each ground
       downbond, package bench, every corner) and the planted fault
       top_ground_named_gnd, a top level written with gnd, which it catches.
   * - 28
     - With the ground renamed, any inductance on the one ground pin drove K
       and mu below 1 (K 0.51 at tt with 0.3 nH), because the output's
       return current flowed through the input loop's ground.
     - serious
     - One RF ground for C_E and every decap, out through eight downbonds,
       the lumped Le cut to 0.09 nH because the downbonds add to the
       emitter loop, and the supply decap damped (case 32). K is 1.21 or more
       and mu 1.061 or more in both bands with 0.5 nH on every wire (sign-off
       run of f4025a7, every cell extracted).
     - The project's rows package_k, package_mu, package_s21, package_s11
       and package_nf at every corner and their 5.2 GHz rows. The largest
       ground inductance is 0.5 nH a downbond, because with the band pin
       high K falls below 1 at 0.65 nH (datasheet, section Package).
   * - 29
     - A -10 dBm in-band tone took Q2 to 2.02 V at fast_cold and 2.7 V and
       moved the core current by +58%, unseen by the replica.
     - serious
     - The rated input is -20 dBm (case 33). The largest level at which no
       HBT exceeds 1.5 V is recorded at every corner and stated in the
       datasheet as the level above which the LNA must be protected or
       disabled.
     - Rows vce_startup and vce_startup_high_supply, and the record of
       ``make input-limit``.
   * - 30
     - The model's IIP3 came from one two-tone level of -30 dBm, already
       into compression at fast_cold. The route inductance estimate left out
       the return path under the straps.
     - minor
     - The model's IIP3 is taken at a level where the IM3 slope is 3, and a
       whole-LNA two-tone at fast_cold is set beside it. The routes were
       estimated again with their return path (layout/lna_core.md): 0.034 and
       0.027 nH, and the top level adds 0.024 nH of coupling between the
       collector feed and the emitter sheet to lroute_emit.
     - The record of ``make two-tone`` and the RF rows rerun at half and
       one and a half times the route estimate (doc/crossings.rst).
   * - 31
     - A ground pin of its own for Q1's emitter return put its bond wire
       inside the degeneration (S21 10.0 dB at slow_hot).
     - serious
     - No such pin. C_E's bottom plates, the feed, cascode-base and supply
       decaps and every other return share vss, which leaves through eight
       paralleled downbonds. What they add to the emitter loop is taken
       out of the lumped Le.
     - Row package_s21 at every corner (13.06 dB at slow_hot).
   * - 32
     - The supply decap resonates with the vcc and ground wires near 1 GHz,
       and a stated largest inductance could stand in for the K row.
     - serious
     - RDAMP (rppd 30 by 0.5 um, about 6.7 ohm) in series with C_VCC. K and
       mu with the package are rows at every corner, and the largest
       inductance is stated beside them. Without RDAMP, K fell to -0.72
       at fast_cold with 0.6 nH a wire (a copy of the package deck). With
       it K and mu hold above 1 at 0.5 nH a wire in both bands.
     - Rows package_k and package_mu in both bands.
   * - 33
     - A rated level defined as the largest input that passes would make the
       VCE row impossible to fail, and -10 dBm cannot be met in this
       topology.
     - serious
     - The rating is -20 dBm, held by the VCE rows at every corner, slow
       process at 2.7 V included. The largest passing level is a record.
     - Rows vce_startup and vce_startup_high_supply, and the input-limit
       record.
   * - 34
     - The ESD diodes had no return path for a zap into vcc.
     - moderate
     - The datasheet names each zap's path and the vcc-to-vss clamp that the
       pad ring must supply. The package bench carries a 1 pF estimate of
       that clamp. The IP has one ground, so no anti-parallel diodes are
       needed between grounds.
     - Datasheet, section ESD, and the package bench.
   * - 35
     - A band switch across the tank would have no gate drive.
     - moderate
     - The switch goes from C_band to vss with a level-shifted gate, and
       lna_load gains vdd_logic. Its off drain is held at half of vdd_logic
       through two 200 kohm rppd from the shifter's complement.
     - The 5.2 GHz rows at every corner (sp_5g2, noise_5g2, package_5g2),
       band_switch_gain, the band_switch bench's voltage rows, and the
       planted fault band_gate_unshifted.
   * - 36
     - The pin table said rf_in is held at 0 V DC through Lb, but Lb ends
       on Cb, so the pad floats behind any off-chip DC block.
     - minor
     - The pin table says rf_in is DC-blocked on chip and may be AC- or
       DC-coupled at 0 V.
     - Datasheet pin table.
   * - 37
     - The crossings never ran slow transistors with low-value passives,
       hot and at low supply, in the package, where S21 reads 12.65 dB.
     - margin
     - crossings/crossings.toml gains that point (ss_bcs_hot_low: ss
       transistors, bcs passives, 105 C, 2.4 V) and the package benches in
       both bands with the emitter routes at their estimate and at 150%
       (route_scale), on the extracted cells.
     - ``make crossings``; not rerun after the cells were drawn (see
       doc/crossings.rst).
   * - 38
     - The trimmed-mean row rests on one draw of 20 samples, and R_half had
       been set four times against that draw.
     - minor
     - R_half (8.5 ohm) was set once from the nominal crossings and the
       SAR's truncation and is not refitted. With every cell drawn the
       model's mean over 10,000 draws lies from -0.29% (slow_hot) to
       +0.29% (fast_hot), centred on 2.5 mA, so R_half stays.
     - Rows core_current_mismatch_mean (tt) and
       core_current_mismatch_mean_fast_hot.
   * - 39
     - The drawn pad adds more than the 48 fF estimate, and Q2's VCE at
       fast_cold has 40 mV left.
     - serious
     - rf_esd is drawn with the pad on TopMetal2 alone and extracted (about
       70 fF of metal, 118 to 124 fF with the clamps). R_feed went to
       190 ohm and Lb to 2.6 nH on it: Q2's peak at fast_cold is 1.364 V
       and the worst S11 -10.57 dB (5.9 GHz band, slow_hot) and -10.65 dB
       (5.2 GHz band, fast_hot), from ``signoff sim`` runs on the drawn
       pads (doc/design_notes.rst).
     - Rows vce_startup, s11_band and s11_5g2; rf_esd's own rows
       esd_pad_capacitance and esd_pad_resistance.
   * - 40
     - The start-up CPU budget counted 25 runs where 47 run, and a DAC
       drawn unit by unit costs several times as much a time point.
     - serious
     - The fast_hot samples run on startup_search, which ends after the
       search. The drawn DAC's units and the band switch's fingers are
       merged into m= devices for the whole IP's benches (same figures to
       four digits, a third of the time). The latch's offset samples run
       in the latch's own configuration only, and the cells'
       configurations run beside the whole IP's.
     - CI's wall time on a clean clone, stated in the README.
   * - 41
     - m= copies were thought to carry the sigma of one unit; the kit scales
       mismatch with 1/sqrt(m W L).
     - moderate
     - The units are drawn one by one for gradients in silicon, and the DNL
       over 20 samples holds -0.5 LSB (monotonic).
     - trim_dac's rows dac_dnl_min, dac_dnl_max and dac_monotonic (20
       samples).
   * - 42
     - Route resistance on the ref net between the latch's tap and R_ref
       moves the trim.
     - moderate
     - A Kelvin tap (ref_tap, through R_tap) at R_ref's head inside the
       core feeds the latch, and the top level names rroute_ref,
       rroute_ibias, rroute_tap and rroute_sense from the floorplan.
     - Rows core_current_mismatch_mean and core_current_trimmed with the
       routes in place; lna_core.toml on the redrawn core.
   * - 43
     - A DAC drawn with private unit nodes cannot match the schematic in
       LVS.
     - moderate
     - Each bit's units share its drain and source nets and its
       degeneration keeps the schematic's segments.
     - LVS of trim_dac.toml and the planted fault dac_unit_wrong_bit.
   * - 44
     - With 10 nF at a bypass pin, the emitter settles with a time constant
       near 170 ns, so the start-up bench reads the trimmed current 1.5
       points off (-0.89% against +0.64% at tt) and the current at done is
       12% low at slow_cold.
     - serious
     - The pin is not built.
     - Review runs on copies of the start-up deck.
   * - 45
     - The spread before trim would be read while the 10 nF still charges
       (+5.87% at tt against +0.64%).
     - moderate
     - The pin is not built.
     - Review runs on copies of the start-up deck.
   * - 46
     - Nothing bounds the board capacitor. At 100 nF the core peaks at
       12.4 mA during power-up and is still 84% high 1.33 us after enable.
     - moderate
     - The pin is not built.
     - Review runs on copies of the start-up deck.
   * - 47
     - A bonded pin left on a bare trace rings with the wire near the band.
       At 1.2 pF S21 at slow_hot falls to 12.10 dB, and at slow transistors
       with low-value passives, 105 C and 2.4 V to 11.29 dB.
     - serious
     - The pin is not built.
     - Review runs on copies of the package deck.
   * - 48
     - A 2 kV zap on the pin reaches Q1's emitter through the 2 ohm damping
       resistor and reverse-biases its emitter-base junction by about 12.6 V.
       A forward diode to vss in place of the diode to vcc still leaves
       9.7 V, because the kit's 2 kV diode has several ohm in series.
     - serious
     - The pin is not built, and the IIP3 row stays open with its three
       recorded attempts (design notes).
     - Review run of an HBM transient on a copy of the deck, and a second
       run with the forward clamp.
   * - 49
     - During a -20 dBm tone the 10 nF holds the emitter, so the rectified
       current rises by 31% against 9% without it.
     - minor
     - The pin is not built.
     - Review runs on copies of the start-up deck.
   * - 50
     - The stated 0.75 nH ground bound came from the core alone, band pin
       low. Band pin high, K falls below 1 from 0.65 nH.
     - serious
     - 0.5 nH is stated.
     - Package rows in both bands and the datasheet's sweep.
