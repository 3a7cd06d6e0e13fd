# trim_dac layout

The DAC is drawn by `trim_dac.tcl` in Magic over the kit's PCells, in the same way as the core
(`lna_core.md`). `pcells.py` writes one GDS per device size from build/xschem/trim_dac.spice, and the
script places every unit and draws every wire, tie, label and port. The NWell ties are the 1 um
ntap1 tiles that `pcells.py` writes for every cell.

```
make build/gds/trim_dac.gds
signoff run signoff/trim_dac.toml
```

## Floorplan

The cell is 236.7 by 234.5 um (0.0555 mm2). Its box runs from x 2.5 to 239.2 and from y 0 to 234.5.
From the bottom up it holds the output mirror (y 0 to 27), the degeneration resistors (y 28 to 84),
three rows of unit sinks (y 84 to 209) and the level shifters (y 210 to 234.5). Thirteen Metal4
lines down the left side (x 3 to 15, one a net) join the rows for vss, iref, ref, vcc, sum, drain0
to drain5 and fix_drain. The source nets go down the middle of the array instead (see below).
Substrate ties run under every unit row, along both ends of the array and under the resistors.
Our LU.b script finds the farthest N+ at 18.1 um from a tie, against the kit's 20 um.

## Unit array

Every unit sink (w 4 um, l 2 um), its steering and dump switches and every finger of the reference
diode is a device of its own. The 147 sink positions (63 bit units, the 51 units of MFIX and the
33 fingers of MREF) fill three rows of 49 columns at a 4.2 um pitch, with a dummy sink at each end
of every row whose gate, source and drain sit on the tie beside it. The arrangement is point
symmetric about the centre position, which holds bit 0. The other positions are given out in
mirrored pairs, in the order that keeps each group's share of the positions even along the array,
so every bit has its centroid exactly at the centre. The fixed part and the reference have odd
counts and share one pair, which leaves their centroids 1.3 and 2.0 um off the centre.

```
F5R4F35RFF5RF425FRF5RF41F5RF35RF4F5RFF5RF4F5RF35F    top row
R4F5RF2F5R4F5RF3F5RF45RF0FR54FR5F3FR5F4R5F2FR5F4R
F53FR5F4FR5RFR5F4FR53FR5F14FR5FRF524FR5FFR53F4R5F    bottom row
```

(digits are the bits, F the fixed part and R the reference diode)

Each column stacks the sink at the bottom and its switch pair 12.2 um above it. The sink's source
drops on Metal2 to its track among eight source tracks under the row, and its drain rises through
eight drain tracks to the shared source of the switches. The steering switch's drain goes to sum and
the dump switch's drain to vcc, and both gates rise to fourteen tracks above the row (sum, vcc,
steer0 to steer5, dump0 to dump5). A fixed-part column carries only MFIXON, with its gate on the
vcc track, and a reference column has no switch. Tracks are Metal3 on 0.4 um spacing. The sink
gates share a Metal1 line under each row, carried to the iref line on Metal2.

Every unit of a bit therefore lands on the bit's own drain and source nets, so LVS merges the 2^b
units into the schematic's MSINKb, MSTEERb and MDUMPb. The column pitch is 4.2 um rather than 4.0
because neighbouring thick-oxide areas must either touch or keep 0.86 um apart (TGO.e).

## Source routing

The source nets carry the bit currents (3 uA a unit) to resistors that hold 0.2 V, so any drop in
the shared metal lowers a bit's weight. A drop of 0.1 mV on bit 5 is 0.05% of its 32 LSB, which is
0.016 LSB of DNL at mid-scale. The source tracks are therefore as wide as their current asks
(source0 to source2 0.4 um, source3 0.8, source4 1.2, source5 and fix_source 2.0, ref 1.2), and
each source net reaches the resistor row through its own Metal4 strap down the middle of the array
(0.4 um for bits 0 to 2, 0.8 for bit 3, 1.6 for bit 4 and 3.0 for bit 5 and the fixed part), so
no unit is more than half a row from its strap. The straps sit between the steer and dump lines of
bits 3 and 4. Resistor heads rise to their tracks on Metal2 0.8 um wide.

Note that the capacitance-only extraction that signoff simulates sees none of this metal. The
table compares the first routing, where every source net ran from the left end of the array on
0.4 um tracks, with the present one. The figures come from Magic's RC extraction of each layout
(signoff's pex with parasitics = "rc" on a copy of the configuration) and a DC solve of each source
net's extracted resistors, with 3.01 uA drawn from every unit's source node and the bit's
degeneration (66.4 kohm over the bit weight, shared among its upper heads) to ground. The weight
error is the mean drop over 0.2 V, and the DNL at code 2^k is the error of bit k less the summed
errors of the lower bits, in LSB.

| Net | Mean drop, first routing (mV) | Mean drop, present routing (mV) |
|---|---|---|
| source3 | 2.07 | 0.63 |
| source4 | 3.09 | 0.58 |
| source5 | 5.33 | 0.59 |
| fix_source | 7.63 | 0.66 |

| Code | DNL from the drops, first routing (LSB) | Present routing (LSB) |
|---|---|---|
| 8 | -0.053 | -0.009 |
| 16 | -0.135 | -0.005 |
| 32 | -0.493 | -0.006 |

Every bit now sees about 0.3% of weight error, and since the errors are nearly alike they move the
gain rather than the steps. The nominal rows on the capacitance-only extraction read 0.002 LSB
with either routing.

## Degeneration resistors

All 29 rppd segments and two dummies (w 1 um) stand in one row of 2.5 um pitch, centred under the
array, in the order

```
D F F F F 5 5 4 1 1 1 1 0 0 0 0 0 0 0 0 2 2 3 4 5 5 F F F F D
```

with D a dummy whose heads are on vss. The series segments of bits 0 to 2 (RDEGb_k) stand side by
side and are linked by Metal1 between their heads, alternately below and above, so the first
segment's upper head goes to sourceb and the last one's upper head to the vss track. The parallel
units of RDEG4, RDEG5 and RFIX and the single RDEG3 have their lower heads on the tie under the row.

## Level shifters

The six shifters and drivers sit in one row above the array, 29.5 um a bit, separated from the top
sink row by the upper tie line. A slice holds its five NMOS on the left with their sources on the
tie line, then MINVP in an NWell of its own on vdd_logic, then MHOLD, MHOLDBAR, MSTEERP and MDUMPP
in a vcc well 2 um away (NW.b1). Six local tracks between the NMOS and PMOS carry code, code_bar,
shift, shift_bar, steer and dump. Steer and dump leave on Metal4 straight down over the array and
meet the steerb and dumpb tracks of all three rows. The wells' rails join a vcc bus and a
vdd_logic bus on Metal3 along the top.

## Output mirror

MSUM and MOUT (w 20 um, l 2 um) are interdigitated as MOUT MSUM MOUT, twenty times, at a 3.4 um
pitch, with a dummy at each end whose terminals are all on vcc. Sources rise to a vcc rail with
NWell ties, drains drop to the sum and iout tracks under the row, and the gates share a Metal1
line that joins the sum track at the first MSUM. The iout track climbs the right edge on Metal4,
1 um wide, to its pin on the top edge, which faces the core. A second row of NWell ties runs along the bottom
edge, because the kit asks for every part of a P+ area within 20 um of a well tie (LU.a), and the
fingers are 20 um long.

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| vss | Metal4 | bottom | x 2.8 to 3.2 |
| iref | Metal4 | bottom | x 3.8 to 4.2 |
| vcc | Metal4 | bottom | x 5.8 to 6.2 |
| ref | Metal4 | top | x 4.8 to 5.2 |
| iout | Metal4 | top | x 238.0 to 239.0 |
| vdd_logic | Metal3 | right | y 231.9 to 232.7 |
| code0 | Metal4 | top | x 41.5 to 41.9 |
| code1 | Metal4 | top | x 71.0 to 71.4 |
| code2 | Metal4 | top | x 100.5 to 100.9 |
| code3 | Metal4 | top | x 130.0 to 130.4 |
| code4 | Metal4 | top | x 159.5 to 159.9 |
| code5 | Metal4 | top | x 189.0 to 189.4 |

## Simulation time

The extracted cell holds 483 devices and 847 capacitors, where the schematic has 101 device cards
with m, because the extraction carries every unit as a device of its own. One run of
benches/dac.sp at tt took 140 s on the extracted cell of the first routing (the same 483 devices,
819 capacitors) and 23 s on the schematic, with `signoff sim signoff/trim_dac.toml dac --corner tt`
and `--schematic`, on a machine shared with other runs.

## Sign-off

The last whole run, `signoff run signoff/trim_dac.toml` on the extracted layout (working tree over
7033b60, not committed), passed DRC with the kit's KLayout deck, LVS, pex and the planted fault
(tests/faults/dac_unit_wrong_bit.patch, refused by LVS), and met every DAC row at the five corners
and in all 20 mismatch samples. Its two kit_rules rows gave no value, because the bench's command
passed an option that finebias/kit_rules.py no longer takes, so that run ended in SIGNOFF FAIL.
With the command as it now stands, `signoff sim signoff/trim_dac.toml kit_rules --corner tt`
gives 0 violations on both rows, with the farthest N+ 18.08 um from a tie.

| Row | Limit | Worst | Where | Least | Greatest |
|---|---|---|---|---|---|
| DNL, smallest step less one LSB | at least -0.1 LSB | -0.0023 | slow_cold | -0.0023 | -0.0017 |
| DNL, largest step less one LSB | at most 0.1 LSB | 0.0021 | slow_cold | 0.0016 | 0.0021 |
| Code 0 below mid-scale | at least 35% | 38.42 | slow_cold | 38.42 | 38.43 |
| Code 63 above mid-scale | at least 35% | 37.14 | slow_cold | 37.14 | 37.17 |
| Smallest step less one LSB, 20 mismatch samples at tt | at least -0.5 LSB | -0.113 | tt sample 2 | -0.113 | -0.0095 |
| LU.b violations (`signoff sim`, tt) | at most 0 | 0 | tt | 0 | 0 |
| Kit rule violations (`signoff sim`, tt) | at most 0 | 0 | tt | 0 | 0 |

At tt the cell draws 0.346 mA from vcc besides iout (0.86 mW), against a budget of 0.7 mA.
