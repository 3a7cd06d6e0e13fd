Crossings of the ranges
=======================

The locked corners pair the process with its supply and its passives in one
fixed way: slow transistors come with slow resistors and capacitors at 2.4 V,
and fast ones with fast passives at 2.7 V. A real part is not bound to those
pairs. A slow wafer can sit on a 2.7 V supply, a fast one can run hot on
2.4 V, and the poly resistors, MIM capacitors and HBTs are made in separate
steps, so their spreads are independent of each other.

The tables below were run before the 5.2 GHz band was added and before the
cells were drawn, and have not been rerun since; they hold for the 5.9 GHz
band of the IP as it was then. crossings/crossings.toml now simulates every
cell extracted and adds the package's thinnest point (ss_bcs_hot_low: slow
transistors, low-value passives, 105 C and 2.4 V) and the package benches in
both bands with the emitter routes at their estimate and at 150%, but
``make crossings`` has not been run with them.

These crossings matter for finebias-lna in a few places. The trim rests on
rppd ratios and on the ratio of core to replica current, and only at a
crossing do the resistors and the HBTs move in opposite directions. The tank
(Lc, rsil and cap_cmim) sets gain and match, and when the passives move
against the transistors the band centre and the gain move apart (for example,
the least S21 is expected with slow HBTs and low-value passives). The highest
VCE2 is expected with slow transistors at 2.7 V, which no locked corner holds.
The latch and the DAC's level shifters run from vdd_logic, which is 1.08 V at
low supply, where slow, cold MOS is slowest and fast, hot MOS leaks most.

Each block's shortest testbench is run once at every crossing. The
configuration is crossings/crossings.toml, which lives outside signoff/ so
that CI does not run it. Its rows are the project's own copies of the locked
rows, with the same figures and bounds. The drawn core is simulated from its
extracted layout (capacitance only) and the other blocks from their
schematics, as in the sign-off.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Rows
   * - lna_core
     - benches/core_ratio.sp (the core alone)
     - core_to_replica_ratio
   * - trim_dac
     - benches/dac.sp
     - dac_range_low, dac_range_high, dac_monotonic, dac_supply_drift,
       dac_settling, dac_supply_current
   * - strongarm_latch
     - benches/latch.sp
     - latch_decision_time, latch_decides_high, latch_decides_low,
       latch_kickback, latch_rest_current
   * - lna_load
     - benches/sp.sp and benches/op.sp (the whole LNA, with its trim search)
     - s21_band, s11_band, rollett_k, stability_mu, vce_op

The load has no testbench of its own, so it is judged in the whole LNA.

Results
-------

The whole table is made again by ``make crossings``, which runs signoff and
then crossings/table.py. A single figure can be rerun with, for example,
``signoff sim crossings/crossings.toml sp --corner ff_wcs_passives``.
The slow_cold_low crossing is exactly the locked slow_cold corner, and is kept
so that the table is complete. The two passives crossings are taken at 2.5 V,
27 C and vdd_logic of 1.2 V.

.. crossings table start

Made by ``make crossings`` (``signoff run crossings/crossings.toml -j 2``, signoff 1.6c),
which ended with SIGNOFF PASS. Every figure comes from lna_core simulated from the extracted layout (capacitance only) and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors
     - Capacitors
     - HBT
     - vcc (V)
     - vdd_logic (V)
     - Temperature (C)
   * - ``slow_cold_low``
     - ss
     - wcs
     - wcs
     - wcs
     - 2.4
     - 1.08
     - -40
   * - ``fast_hot_low``
     - ff
     - bcs
     - bcs
     - bcs
     - 2.4
     - 1.08
     - 105
   * - ``slow_cold_high``
     - ss
     - wcs
     - wcs
     - wcs
     - 2.7
     - 1.32
     - -40
   * - ``slow_hot_high``
     - ss
     - wcs
     - wcs
     - wcs
     - 2.7
     - 1.32
     - 105
   * - ``ss_bcs_passives``
     - ss
     - bcs
     - bcs
     - wcs
     - 2.5
     - 1.2
     - 27
   * - ``ff_wcs_passives``
     - ff
     - wcs
     - wcs
     - bcs
     - 2.5
     - 1.2
     - 27

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Unit
     - ``slow_cold_low``
     - ``fast_hot_low``
     - ``slow_cold_high``
     - ``slow_hot_high``
     - ``ss_bcs_passives``
     - ``ff_wcs_passives``
     - Status
   * - ``core_to_replica_ratio``
     - ``core_ratio``
     - ≥ 4.85, ≤ 5.15
     - \ 
     - 4.965
     - 4.986
     - 4.969
     - 4.9
     - 4.933
     - 4.993
     - met
   * - ``dac_range_low``
     - ``dac``
     - ≥ 35
     - %
     - 38.42
     - 38.43
     - 38.43
     - 38.44
     - 38.43
     - 38.43
     - met
   * - ``dac_range_high``
     - ``dac``
     - ≥ 35
     - %
     - 37.14
     - 37.15
     - 37.17
     - 37.18
     - 37.16
     - 37.15
     - met
   * - ``dac_monotonic``
     - ``dac``
     - ≥ -0.5
     - LSB
     - -0.002254
     - -0.002134
     - -0.00178
     - -0.001669
     - -0.002015
     - -0.002063
     - met
   * - ``dac_supply_drift``
     - ``dac``
     - ≤ 1
     - %
     - 0.5099
     - 0.4548
     - 0.5073
     - 0.4309
     - 0.5095
     - 0.4609
     - met
   * - ``dac_settling``
     - ``dac``
     - ≤ 0.5
     - LSB
     - 0.05063
     - 0.2318
     - 0.04025
     - 0.2215
     - 0.09433
     - 0.1043
     - met
   * - ``dac_supply_current``
     - ``dac``
     - ≤ 0.7
     - mA
     - 0.3441
     - 0.3463
     - 0.3454
     - 0.3445
     - 0.3459
     - 0.3453
     - met
   * - ``latch_decision_time``
     - ``latch``
     - ≤ 10
     - ns
     - 3.8
     - 3.077
     - 2.388
     - 2.994
     - 3.277
     - 2.395
     - met
   * - ``latch_decides_high``
     - ``latch``
     - ≥ 1
     - \ 
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``latch_decides_low``
     - ``latch``
     - ≥ 1
     - \ 
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``latch_kickback``
     - ``latch``
     - ≤ 0.1
     - mV
     - 0.05313
     - 0.02778
     - 0.02661
     - 0.01989
     - 0.003866
     - 0.04616
     - met
   * - ``latch_rest_current``
     - ``latch``
     - ≤ 10
     - uA
     - 0.06814
     - 0.6774
     - 0.04279
     - 0.1507
     - 0.0766
     - 0.09257
     - met
   * - ``s21_band``
     - ``sp``
     - ≥ 12
     - dB
     - 16.35
     - 15.01
     - 16.42
     - 14.88
     - 14.31
     - 17.37
     - met
   * - ``s11_band``
     - ``sp``
     - ≤ -8
     - dB
     - -16.46
     - -9.924
     - -16.56
     - -12.34
     - -13.65
     - -11.56
     - met
   * - ``rollett_k``
     - ``sp``
     - ≥ 1
     - \ 
     - 34.07
     - 45.91
     - 34.47
     - 29.98
     - 40.49
     - 37.73
     - met
   * - ``stability_mu``
     - ``sp``
     - ≥ 1
     - \ 
     - 1.063
     - 1.075
     - 1.063
     - 1.061
     - 1.076
     - 1.062
     - met
   * - ``vce_op``
     - ``op``
     - ≤ 1.5
     - V
     - 1.014
     - 1.036
     - 1.177
     - 1.15
     - 1.084
     - 1.072
     - met

Every row was met at every crossing.

.. crossings table end

Emitter route inductance
------------------------

Magic extracts no inductance, so the drawn emitter routes inside the core
are a hand estimate (layout/lna_core.md): 0.058 nH for lroute_emit, with the
collector feed's coupling, and 0.027 nH for lroute_degen. To see what an
error in that estimate costs, ``make route-inductance`` reruns the RF rows
with both routes at half and one and a half times the estimate, at slow_hot
and fast_cold (benches/route_inductance.sp, extracted core, ports of 50 ohm
and no package; doc/records/route_inductance.csv).

.. list-table::
   :header-rows: 1

   * - Corner
     - Routes (nH)
     - S21, least (dB)
     - S11, greatest (dB)
     - K, least
     - mu, least
     - NF (dB)
   * - slow_hot
     - 0.043
     - 15.23
     - -10.2
     - 35.2
     - 1.061
     - 2.35
   * - slow_hot
     - 0.085
     - 14.80
     - -12.3
     - 29.5
     - 1.061
     - 2.36
   * - slow_hot
     - 0.128
     - 14.37
     - -14.6
     - 26.0
     - 1.061
     - 2.38
   * - fast_cold
     - 0.043
     - 17.22
     - -10.8
     - 58.0
     - 1.076
     - 1.08
   * - fast_cold
     - 0.085
     - 16.43
     - -12.1
     - 55.3
     - 1.076
     - 1.09
   * - fast_cold
     - 0.128
     - 15.69
     - -12.1
     - 54.8
     - 1.076
     - 1.10

Every row holds across the spread. Each 0.04 nH moves S21 by about 0.4 dB
at slow_hot and 0.75 dB at fast_cold, and S11 by about 2 dB at slow_hot.
The package testbench was not rerun with the spread. There S21 at slow_hot
has about 1 dB of margin, which 0.04 nH more would cut to about 0.6 dB.

What was not run
----------------

Only the shortest testbenches were run at the crossings. The following were
not:

- The start-up testbench (the whole circuit with the SAR in d_cosim). Power-up,
  the SAR's own search, the tone gain and the transient VCE were therefore not
  seen at any crossing.
- The noise testbench, so NF at 5.9 GHz is not known at the crossings.
- The drift testbench and the mismatch runs, including latch_offset, which
  takes 20 samples.

The locked vce_op row sweeps 2.4 and 2.7 V at each corner. Here the crossing
sets the supply, so the two passives crossings see 2.5 V only.
