# lna_core layout

The core is drawn by `lna_core.tcl` in Magic over the kit's own devices. `pcells.py` reads
build/xschem/lna_core.spice and writes one GDS per device size from IHP's KLayout PCells (npn13G2,
rppd, rsil, cmim and ptap1). The Tcl script reads the same netlist through the procedures in
`draw.tcl`, places those cells after `gds readonly true`, and draws every wire, via, label and port
itself. A device that is in the netlist
but not placed stops the build. Sizes follow the schematic, so a new length of RTOP, RBOT, RRET or
RHALF, or a new size of RDAMP, needs only `make layout`.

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

C_VCC's TopMetal2 strap is a net of its own, vcc_decap, fed from vcc through R_damp (rppd, its w and l
from the netlist), and its bottom plates stay on vss. R_damp stands in the right column 6 um from
the last C_VCC plate, just above the vcc pin: its lower head is stacked onto the pin and its upper
head onto a TopMetal2 bar, 20 um wide, that crosses the 7 um to the strap and overlaps its solid end. Each head
is stacked from Via1 to TopVia2 over its whole 30 um width (1054 cuts of Via1 to Via4, 245 of TopVia1
and 45 of TopVia2 a head, 0.07 ohm), so R_damp's metal adds about 0.15 ohm and 0.01 nH to the 4.3 ohm
of its body.

Wide TopMetal2 over the decaps is drawn as stripes of at most 20 um with 5.5 um gaps, because the
deck asks for slits above 30 um (Slt.c) and 5 um beside wide lines (TM2.bR).

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| in | TopMetal1 | left | y 201 to 211 |
| degen | TopMetal2 | left | y 179 to 195 |
| emit | Metal5 | left | y 160.5 to 177.5 |
| vss | Metal5 | left | y 131 to 159.9 |
| iref | Metal3 | left | y 156.4 to 159.4 |
| sense | Metal3 | left | y 155.0 to 156.0 |
| ref_tap | Metal3 | left | y 148.7 to 149.5 |
| out | TopMetal2 | right | y 177.5 to 181.5 |
| ibias | Metal4 | right | y 159 to 160.2 |
| vcc | TopMetal2 | right | y 373 to 379 |

iref sits next to the unit row because it carries the reference current, so its metal adds to
R_ref. The latch does not read iref. It reads ref_tap, a Kelvin tap that leaves R_ref's upper head
on a Metal2 line of its own beside the force line (the two share only the head's Metal1) and
reaches the pin through R_tap (rppd 2 by 0.5 um, left of the unit row), which carries no current.
So neither the iref route inside the core nor the route from the DAC moves the trim. R_tap is in
the schematic because LVS cannot tell two pins on one net apart. The labelled inner nets are casc, base, cbase, stack1, stack2, rbase and remit, plus
refchain1 to refchain5, and vcc_decap.

CB's plates follow the netlist's order (first pin on the top plate). The schematic now puts `in` on
the top plate; if it is swapped, the script draws the other way round and still passes DRC and LVS.

## Unit resistors

The thirteen units in the row read `D E F E F F E P E F F E D`: E an R_E unit, F an R_ref unit,
P the R_Erep unit and D a dummy whose heads are shorted to vss, which LVS drops. The R_ref pairs
(F1 F2) and (F3 F4) stand side by side, so the chain alternates links under the row (Metal1 and
Metal2 together) and short Metal1 bridges over it, and never crosses an R_E stack. No unit is flipped,
because LVS permutes the ends of a resistor.

Every R_E unit and R_Erep reach the ground plane through the same Via1 to Via4 stack (20 cuts a
level, 1.8 ohm) from their lower head, so R_Erep/R_E stays exactly 5. Those 1.8 ohm are 0.45% of a
unit. The R_ref chain carries about 3.6 ohm of its own (0.18% of R_ref): 2.6 ohm in the links and
bridges and 1.0 ohm in R_half's drop to ground. The 2.5 ohm of the iref route from the pin sit
outside the Kelvin tap and no longer count. R_ref/R_Erep therefore reads about 0.27% low in the
drawn part. The capacitance-only extraction does not see
it, and R_half (8.5 ohm) is set from the nominal crossings of the simulated trim at the five corners
(doc/design_notes.rst).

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
| RRET, rsil w 6 um, l 1.04 um, with its heads as the kit's model gives them | 2.70 |
| Total to the sense tap | 3.57 |

The core's DC return is Le's loss resistor (0.334 ohm for the lumped 0.09 nH at Q 10) and the
core's metal (0.380 ohm), 0.714 ohm in all, so a 1:5 ratio asks for 3.57 ohm from the replica's
emitters to the sense tap. RRET is sized for that with the replica's metal. The extraction is
capacitance only, so the simulated benches see RRET and Le's loss but not the metal, which puts the
simulated core current about 0.2% above the drawn part's.

## Emitter loop inductance

Magic extracts no inductance. The figures below are a hand estimate from the drawn geometry, not an
extraction: each segment's length, width and layer are read from lna_core.tcl, and the heights from
the kit's layer stack (libs.tech/klayout/tech/d25/sg13g2_beol.lyd25, the same as its xsect and ITF
files). Heights above the substrate, bottom to top: Metal1 1.04 to 1.46 um, Metal5 5.09 to 5.58,
TopMetal1 6.43 to 8.43, TopMetal2 11.23 to 14.23. So TopMetal2 lies 5.65 um above the top of Metal5
(7.4 um centre to centre) and TopMetal1 0.85 um (2.1 um centre to centre).

Each segment is modelled by what carries its return:

- Over a return plane (TopMetal2 over the Metal5 bottom plates of C_E), a microstrip. Its loop
  inductance per length is Z0/c of the air-filled line, with Hammerstad and Wheeler's
  Z0 = 120 pi / (u + 1.393 + 0.667 ln(u + 1.444)), u = w_eff/h, w_eff = w + (t/pi)(1 + ln(2h/t)),
  h the gap to the plane's top and t the strip's thickness. For w >> h it is mu0 h/w. Where the
  current leaves the strip evenly along its length (the band feeding the stripes, the stripes
  feeding the plates), the line counts a third of its length.
- With no return near it, the partial self-inductance, from the mutual inductance of parallel
  filaments M = (mu0/4 pi) [F(b1-a2) + F(a1-b2) - F(b1-b2) - F(a1-a2)], F(z) = z asinh(z/d) -
  sqrt(z^2 + d^2), for filaments from a1 to b1 and a2 to b2 along one axis, d apart. A bar's own
  inductance takes d as the geometric mean distance of its section, 0.2235 (w + t).
- With its return in a strip beside it, the two partial self-inductances less twice their mutual
  inductance, d being the distance between the two centres.

| Segment (current) | Layer, l, w (um) | Under it, return | pH |
|---|---|---|---|
| emit: sheet from the four Q1 columns to the pin, full current from x 44 to 0, three quarters, half and a quarter between columns | Metal5 and TopMetal1 (t 3.34), 127 long, 22 wide over the array and 17 to the pin | HBT array, the replica's remit bus, Metal3 tracks; no vss sheet, and the emitter current returns through Q1's base and collector loops, not under it: partial self, the sections' mutuals included | 36.0 |
| emit: half the mutual with the degen pin strip, which runs the other way 19 um away | | | -1.6 |
| **lroute_emit** | | | **34** |
| degen pin strip to the band | TopMetal2, 12, 16 | vss stack across it only: partial self | 2.5 |
| degen pin strip: half the mutual with the emit pin | | | -1.6 |
| lower half: band from the pin's centre to the half | TopMetal2, 48.6, 20 | the emit sheet (another net) and the substrate; the half's return reaches the vss pin at the half's corner: partial self | 19.9 |
| lower half: band over the first plate column | TopMetal2, 130 (a third counts), 20 | Metal5 bottom plates, h 5.65: 0.195 pH/um | 8.5 |
| lower half: stripes and plates eastward | TopMetal2, 265 (a third), 130 | Metal5 bottom plates, h 5.65: 0.047 pH/um | 4.1 |
| lower half: into the vss pin | Metal5, 7, 4.2 | beside the band: 2.4 less twice 1.4 | -0.4 |
| lower half path | | | 32.0 |
| upper half: band from the pin's centre to the half | TopMetal2, 49, 20 | nothing of vss under it; its return runs down the left strip | 20.1 |
| upper half: band over the plates, and stripes and plates | as the lower half | as the lower half | 12.6 |
| upper half: return down the left strip | Via1 to Via4 stack and Metal5 (4.2 wide) from y 236 to 178, Metal1 (6.2 wide) on to 138: 98 long | partial self | 73.3 |
| upper half: band against that strip, running the other way 16 to 18 um away (centre to centre), 49 um of run | | | -32.4 |
| upper half path | | | 73.6 |
| the two paths, coupled (+15.5 where the lower band runs beside the upper strip the same way, -6.3 for the two band stretches that leave the pin in opposite directions) | | | M = 9.2 |
| both halves in parallel, (L1 L2 - M^2)/(L1 + L2 - 2M), three quarters of the current in the lower half | | | 26.0 |
| **lroute_degen**: pin strip, its share of the mutual and the halves | | | **27** |

So lroute_emit is about 0.034 nH and lroute_degen about 0.027 nH, 0.061 nH in all, where the earlier
flat-strap estimate gave 0.031 and 0.072 nH. The return plane only helps where the straps lie over
C_E: there the band, stripes and plates add 13 pH for each half. The rest is where no vss metal lies
under the route: the emit sheet crosses the middle row over the HBT array, the band crosses the
middle row between the halves over the emit sheet and the in pin, and the upper half returns down
a strip 4 to 6 um wide at the left edge.

Left out of the two figures:

- Over C_E the TopMetal2 value is used. TopMetal1 plates under the stripes, 0.85 um over Metal5,
  carry part of the current and would lower each half's band and plates by up to 8 and 2 pH.
- The upper half can also return through the Metal5 strip on the right of C_E and the lower half's
  plates, a far larger loop that carries little current.
- The collector current reaches Q1 along the casc bus (Metal4, from Q2 at x 285 to the array) and
  the Metal3 tracks, in the same direction as the emitter current in the emit sheet. Taken as
  collinear bars (d = 0.2235 (13 + 2) um), their mutual inductance is about 0.024 nH. Since the
  collector current nearly equals the emitter current, it adds to the degeneration that Q1 sees.
  It belongs to neither route, so the top level adds it to lroute_emit, which is 0.058 nH there.
- Mutual inductance with the bond wires, Le itself and anything off the core.

The top level names the routes as lroute_emit (0.058 nH with the collector coupling) and lroute_degen
(0.027 nH). The lumped Le (0.09 nH) is what the emitter loop needs beyond them with the package's ground
downbonds in series, so the loop is 0.175 nH on chip.

## Input and output routes

Neither is in the simulations. As partial self-inductances with no return beside them,
L = 2e-7 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l]: the in pin (TopMetal1, 40 by 10 um, t 2 um) is
about 0.020 nH, and the out pin (TopMetal2, 47 by 4 um, t 3 um) with Q2's Metal2 collector stub is
about 0.03 nH. That is about 1% of Lb (2.0 nH) and of Lc (2.2 nH).

## Known limits

Signoff names an extracted npn13G2 after the schematic only when it is alone on its nets. The eight
Q1 slices share collector, base and emitter, so they come out as X44 to X51, and the replica's eight
slices are renamed the same way. Q2, QD1 and QD2 keep their names, so the testbenches take the core
current from Q2's emitter, which carries the collector currents of all eight Q1 slices.
