# lna_core layout

The core is drawn by `lna_core.tcl` in Magic over the kit's own devices. `pcells.py` reads
build/xschem/lna_core.spice and writes one GDS per device size from IHP's KLayout PCells (npn13G2,
rppd, rsil, cmim and ptap1). The Tcl script reads the same netlist, places those cells after
`gds readonly true`, and draws every wire, via, label and port itself. A device that is in the netlist
but not placed stops the build. Sizes follow the schematic, so a new length of RTOP, RBOT, RRET or
RHALF needs only `make layout`.

```
make layout          # build/gds/lna_core.gds
make layout-plot     # doc/lna_core_layout.png
signoff run signoff/lna_core.toml
```

Lengths are drawn on the kit's 5 nm grid. The unit resistor of the schematic (2.816 um) is drawn
2.815 um long, which LVS accepts within its 1% and which leaves every ratio of units exact.

## Floorplan

The block is 333 by 444 um (0.148 mm2). C_E takes nearly half of it, as two halves of eight 65 um
plates above and below a middle row. The middle row holds, from the left edge:

- the TopMetal2 band that joins both C_E halves, with the degen pin at its middle, so each half sees
  the same strap from the pin;
- the HBT array: two equal rows of `Q R Q R R Q R Q` (Q a Q1 slice of Nx=5, R a replica slice of
  Nx=1), all in one orientation and mirror symmetric in each row, inside a ring of substrate ties;
- CB above the array, and R_iso beside it;
- the unit resistor row under the array, with RRET standing on R_Erep's upper head;
- C_CASC with Q2 beside it, and the out pin on the right edge.

R_comp, the cascode-base divider and the stack diodes sit in the right column above the middle row,
C_BIAS below it, and C_VCC runs along the top. A ring of ptap1 ties runs round the block. The kit's
LU.b asks for every N+ area within 20 um of a tie; our script (`python3 -m finebias.kit_rules`)
finds the farthest at 2.1 um.

Wide TopMetal2 over the decaps is drawn as stripes of at most 20 um with 5.5 um gaps, because the
deck asks for slits above 30 um (Slt.c) and 5 um beside wide lines (TM2.bR).

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| in | TopMetal1 | left | y 201 to 211 |
| degen | TopMetal2 | left | y 179 to 195 |
| emit | Metal5 | left | y 160.5 to 177.5 |
| gnd | Metal5 | left | y 131 to 159.9 |
| iref | Metal3 | left | y 156.4 to 159.4 |
| sense | Metal3 | left | y 155.0 to 156.0 |
| out | TopMetal2 | right | y 177.5 to 181.5 |
| ibias | Metal4 | right | y 159 to 160.2 |
| vcc | TopMetal2 | right | y 373 to 379 |

iref sits next to the unit row because it carries the reference current, so its metal adds to
R_ref. The labelled inner nets are casc, base, cbase, stack1, stack2, rbase and remit, plus
refchain1 to refchain5.

CB's plates follow the netlist's order (first pin on the top plate). The schematic now puts `in` on
the top plate; if it is swapped, the script draws the other way round and still passes DRC and LVS.

## Unit resistors

The thirteen units in the row read `D E F E F F E P E F F E D`: E an R_E unit, F an R_ref unit,
P the R_Erep unit and D a dummy whose heads are shorted to gnd, which LVS drops. The R_ref pairs
(F1 F2) and (F3 F4) stand side by side, so the chain alternates links under the row (Metal1 and
Metal2 together) and short Metal1 bridges over it, and never crosses an R_E stack. No unit is flipped,
because LVS permutes the ends of a resistor.

Every R_E unit and R_Erep reach the ground plane through the same Via1 to Via4 stack (20 cuts a
level, 1.8 ohm) from their lower head, so R_Erep/R_E stays exactly 5. Those 1.8 ohm are 0.45% of a
unit. The R_ref chain carries about 6 ohm of its own (0.30% of R_ref): 2.5 ohm in the iref route from
the pin, 2.6 ohm in the links and bridges and 1.0 ohm in R_half's drop to ground. R_ref/R_Erep
therefore reads about 0.15% low in the drawn part. The capacitance-only extraction does not see
it, and R_half (3.3 ohm) is set from the simulated trim (doc/design_notes.rst).

## DC emitter return

Sheet and via resistances are the kit's typical values in Magic's extraction rules: Metal1 110,
Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11 mohm/sq; Via1 to Via4 9 ohm, TopVia1 2.2 ohm and
TopVia2 1.1 ohm a cut. Cut counts are taken from the GDS.

| Core path (2.5 mA) | ohm |
|---|---|
| Q1 slice stacks Via2 to Via4, 66 cuts each level, 8 slices in parallel | 0.051 |
| Emitter sheet, Metal5 and TopMetal1 (14.9 mohm/sq), 22 um and 17 um wide, array to pin | 0.051 |
| degen TopMetal2: pin and band (58 um by 20 um) | 0.032 |
| degen TopMetal2: top stripe of the lower half and its two necks | 0.016 |
| degen TopMetal2: strap over the R_E stacks | 0.028 |
| TopVia2 onto the R_E TopMetal1 plate (54 cuts), and the plate | 0.040 |
| R_E upper stacks Via1 to TopVia1 (54, 54, 54, 54 and 15 cuts), 5 in parallel | 0.163 |
| Total | 0.380 |

The lower contacts of R_E (0.36 ohm for five) and of R_Erep (1.8 ohm) are alike in ratio and are
counted with the resistors, not here.

| Replica path (0.5 mA) | ohm |
|---|---|
| Replica slice stacks Via2 and Via3, 12 cuts each, 8 slices in parallel | 0.188 |
| Metal4 column straps, 5 um wide | 0.015 |
| remit bus, Metal4 10.5 um wide, to RRET | 0.064 |
| RRET's upper stack Via1 to Via3, 50 cuts each | 0.540 |
| Metal1 from RRET's foot to R_Erep's head (the sense tap) | 0.062 |
| Metal total | 0.868 |
| RRET, rsil w 6 um, l 1.52 um, with its heads as the kit's model gives them | 3.26 |
| Total to the sense tap | 4.13 |

The core's DC return is Le's loss resistor (0.445 ohm for the lumped 0.12 nH at Q 10) and the
core's metal (0.380 ohm), 0.825 ohm in all, so a 1:5 ratio asks for 4.125 ohm from the replica's
emitters to the sense tap. RRET is sized for that with the replica's metal. The extraction is
capacitance only, so the simulated benches see RRET and Le's loss but not the metal, which puts the
simulated core current about 0.2% above the drawn part's.

## Emitter loop inductance

Magic extracts no inductance, so the drawn routes are estimated as flat straps with the partial
self-inductance L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH, with l, w and t in mm. Each
length runs from the current's centroid to the pin.

| Segment | l (um) | w (um) | t (um) | L (nH) |
|---|---|---|---|---|
| emit: Metal5 and TopMetal1 sheet, array to pin | 66 | 19.5 | 2.5 | 0.031 |
| degen: TopMetal2 pin and band to the centre of one C_E half | 114 | 20 | 3 | 0.065 |
| degen: TopMetal2 stripes across one C_E half | 122 | 130 | 3 | 0.033 |
| gnd: Metal5 plate of the lower half to the gnd pin | 130 | 130 | 0.5 | 0.037 |
| gnd: upper half, its plate and the Metal1 strip past emit | 130 and 40 | 130 and 6.2 | 0.5 | 0.061 |

The halves are fed in parallel, which gives 0.031 nH on the emit side, 0.049 nH from degen into C_E
and 0.023 nH back to gnd, 0.103 nH in all. The top level names them lroute_emit (0.031 nH) and
lroute_degen (0.072 nH), and the lumped Le is the rest of the emitter loop.

## Known limits

Signoff names an extracted npn13G2 after the schematic only when it is alone on its nets. The eight
Q1 slices share collector, base and emitter, so they come out as X44 to X51, and the replica's eight
slices are renamed the same way. Q2, QD1 and QD2 keep their names, so the testbenches take the core
current from Q2's emitter, which carries the collector currents of all eight Q1 slices.
