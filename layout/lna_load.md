# lna_load layout

The collector load is drawn by `lna_load.tcl` in Magic over the kit's own devices, in the same way
as the core (lna_core.md). `pcells.py` writes the rppd, rsil, cmim, HV MOS and tie cells from
build/xschem/lna_load.spice, and the script places them and draws every wire, via, label and port.
The n-well ties are the 1 um ntap1 tiles that `pcells.py` writes for every cell.
Lc stays a model outside the cell, between the feed and in pins.

```
make build/gds/lna_load.gds
signoff run signoff/lna_load.toml
```

## Floorplan

The cell is 140 by 142 um (0.0199 mm2) inside a ring of ptap1 ties. The collector node sits in
the lower left corner. CM (14 um) and CBAND (10.2 um) stand side by side with their Metal5 plates
0.7 um apart, and RDEQ's foot is stacked up to TopMetal1 next to CM. Two short TopMetal1 bars join
the foot and the two top plates, and the in pin is the left end of the first bar. RDEQ (rsil, 2 by
115 um) runs up the left edge to the feed pin.

MBAND runs under CM and CBAND and is centred on CBAND. Its drains leave at the top of the fingers
into a Metal2 and Metal3 bar, which rises to CBAND's bottom plate through a 4 um neck in the
middle, and its sources drop to the ring. The gates are joined by a poly bar under the sources and
reach the level shifter on Metal3. No band_drain metal lies over the gates or the sources, because
with the switch off every fF on band_drain shows up at the collector through CBAND.

The level shifter stands right of MBAND, with its NMOS on the ring and its PMOS above them in two
wells, vdd_logic for MINVP and vcc for MHOLD and MHOLDBAR, each with its own ntap1 tie. RBIAS and
RBIASLOW (rppd, 0.5 um wide, folded in twelve stripes) stand above CM and CBAND with both heads
at their foot, and the band_drain tap drops from them to CBAND's plate on a 0.3 um Metal2 line.

CM's bottom plate rises through a 3 um Metal5 neck to a TopMetal2 strip, which runs 5 um clear of
the in plate to the out pin on the right edge. RSHUNT hangs from the strip's far end to the ring.
CFEED is two 58 um plates across the top, 1.7 um apart for the TopMetal1 space, with their bottom
plates joined into one Metal5 sheet on the top ring. Their TopMetal2 strap is the feed net, drawn
in stripes of at most 20 um as in the core. RFEED (rppd, 20 um wide) stands under the right plate
between the vcc bar on Metal5 and a TopMetal2 tab of the strap. The strap's left end carries the
feed pin and RDEQ's upper head.

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| in | TopMetal1 | left | y 14.05 to 16.55 |
| vss | Metal5 | left | y 44 to 64 |
| feed | TopMetal2 | left | y 130.0 to 135.5 |
| out | TopMetal2 | right | y 31 to 35 |
| vcc | Metal5 | right | y 55.0 to 59.9 |
| vdd_logic | Metal5 | bottom | x 63 to 65 |
| band | Metal2 | bottom | x 66.34 to 66.64 |

The labelled inner nets are band_drain, band_gate, band_bar and shift_bar.

## Schematic changes for the layout

RBIAS and RBIASLOW are folded by the PCell with b=11, and the schematic gives them the PCell's
stripe length, l=31.835 um. The kit's model adds 0.727 um for each bend, so each is 390.0 um long
in effect and 200.5 kohm as before. CW_out, the 1.4 fF estimate of CM's bottom plate, is gone from
the schematic, because an ideal capacitor fails LVS and the drawn plate is now extracted.

## Collector node

The in net extracts at 7.9 fF at tt with Magic's coefficients.

| in to | fF |
|---|---|
| vss | 4.12 |
| out | 2.06 |
| band_drain | 1.29 |
| band_gate | 0.15 |
| RDEQ's body | 0.30 |
| Total | 7.9 |

Of this, 5.3 fF belong to the two MIM top plates themselves (each PCell extracted alone gives CM
1.98 fF to the substrate and 1.07 fF to its bottom plate, and CBAND 1.44 and 0.78 fF), so the
drawn wiring of the node adds about 2.6 fF. band_drain extracts at 34.6 fF besides the switch's
junctions, and 19.2 fF of that is MBAND's own, between the Metal1 strips of its drains, its
sources and its gates.

## Testbench and limits

benches/load_cell.sp holds the cell with Lc (ind_q10, 2.2 nH) from feed to in, a 2.5 mA sink at
in for Q2's current, a 50 ohm port AC-coupled to in and a second port at out. In each band it
sweeps 4 to 8 GHz in 2 MHz steps and prints the peak of |Z| at in, Z = 50 (1 + S11) / (1 - S11),
refined by a parabola through the top three points. It then prints the worst output return loss
over the band. Q2 feeds the collector as a current source, not from 50 ohm, so the return loss is
taken with the port at in left open, S22' = S22 + S12 S21 / (1 - S11). The plain 50 ohm S22 reads
about -3.5 dB and says nothing about the output match.

The cmim spread moves the tank by about 4% between corners, so each band has one resonance row for
each corner, with a window of 1% round the schematic's figure there. At tt, 8 fF added at in moves
the peak by 0.92% in the low band and by 0.79% in the high band, so the window is used up by about
8 to 10 fF of collector wiring. The schematic's worst return loss is -11.8 dB in the low band and
-9.0 dB in the high band (both at fast_cold), so the limits are -10 dB and -8 dB.

| Corner | Low band, schematic (GHz) | Window | High band, schematic (GHz) | Window |
|---|---|---|---|---|
| tt | 5.770 | 5.712 to 5.827 | 5.206 | 5.153 to 5.258 |
| slow_cold | 5.556 | 5.500 to 5.611 | 4.992 | 4.942 to 5.042 |
| slow_hot | 5.590 | 5.534 to 5.646 | 4.992 | 4.942 to 5.042 |
| fast_cold | 5.969 | 5.909 to 6.029 | 5.449 | 5.394 to 5.503 |
| fast_hot | 6.018 | 5.958 to 6.078 | 5.455 | 5.400 to 5.509 |

## Results

From `signoff run signoff/lna_load.toml` on the extracted layout, run on the working tree on top
of commit 1b88f85 before it was committed. DRC (the kit's KLayout deck), LVS, pex and the kit_rules
rows pass, and so do the return loss and the high band. The low band misses its window at every
corner, and the verdict is SIGNOFF FAIL.

| Row | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Resonance, low band (GHz) | 5.681 | 5.477 | 5.496 | 5.890 | 5.916 |
| Shift from the schematic | -1.53% | -1.42% | -1.67% | -1.33% | -1.69% |
| Resonance, high band (GHz) | 5.194 | 4.985 | 4.984 | 5.434 | 5.437 |
| Shift from the schematic | -0.22% | -0.14% | -0.16% | -0.28% | -0.32% |
| Worst return loss, low band (dB) | -19.2 | -19.4 | -12.3 | -13.5 | -14.7 |
| Worst return loss, high band (dB) | -16.1 | -24.7 | -21.5 | -9.1 | -10.4 |

The kit_rules script finds no LU.b or wide-line violation, with the farthest N+ at 8.3 um from a
tie.

## Known limits

The low band sits 1.3 to 1.7% below the schematic, and most of that is not drawn wiring. signoff
simulates the drawn MBAND finger by finger, as 56 devices of 5 um, where the schematic has one
device with ng=56. That alone moves the low band at tt from 5.770 to 5.736 GHz, with no
capacitance extracted at all. The extracted capacitance takes it on to 5.681 GHz, and much of that
capacitance belongs to the kit's cells (the MIM plates on in, the switch's own strips on
band_drain). At tt the peak moves by 6.7 MHz for each fF at in and by 1.7 MHz for each fF on
band_drain. With only the cells' own capacitance left on in and band_drain, that is with no drawn
wiring at all, the low band would read 5.714, 5.506, 5.527, 5.924 and 5.952 GHz at tt, slow_cold,
slow_hot, fast_cold and fast_hot. That is 1.5 to 15 MHz inside the window at three corners and 7 and
6 MHz below it at slow_hot and fast_hot, so the 1% window leaves no room for the wiring that any
layout of this schematic needs.

| Layout of the band switch and collector node | Low band at tt (GHz) |
|---|---|
| Drain bar on Metal2 to Metal5 over the fingers, gates on a Metal1 strip above them | 5.649 |
| Drains out at the top of the fingers, gates on a poly bar below, 0.3 um bias tap | 5.663 |
| CM and CBAND 0.7 um apart, narrow TopMetal1 bars, out strip 5 um clear, Metal5 necks | 5.681 |

The high band, with the switch on, stays within 0.35% of the schematic at every corner.
