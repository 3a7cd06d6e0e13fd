# rf_esd layout

One RF pad with its clamps. `rf_esd.tcl` places the kit's diodevss_2kv and diodevdd_2kv side by
side (the esd PCell, one GDS each from `pcells.py`) and the kit's bondpad above them, and draws the
pad, vcc and vss routes. The pad is the bondpad PCell at its 80 um octagon with `stack=nil`, so it
is TopMetal2 alone: that is the smallest stack the pad rules allow, and the capacitance to
substrate is then set by the 11 um of oxide under TopMetal2. The pad stands 11.2 um clear of the
clamps' active area (Pad.d1R), no TopVia2 lies under its opening (Pad.kR), and its TopMetal2 exit
is 7 um long (Pad.fR_TM2).

```
make build/gds/rf_esd.gds build/esd/rf_esd.spice
signoff run signoff/rf_esd.toml
```

Each clamp's PAD strip (Metal2, on its left) carries a Metal3 strip over its whole length, and both
strips meet a bar stacked from Metal3 to TopMetal2 under the pad's exit. vcc joins the vss clamp's
Metal1 top strip and the vdd clamp's right Metal2 strip on a Metal2 rail, and vss joins the other
two on a bar below the clamps.

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| pad | TopMetal2 | top | the pad, x -12.1 to 37.9, y 62.5 to 112.5 (label square) |
| vcc | Metal5 | right | y 37.4 to 39.4 |
| vss | Metal5 | bottom | x 7.4 to 32, y -6 to -2 |

The cell is 80 by 133.5 um (0.0107 mm2), most of it the pad.

## Extracted netlist

Magic cannot extract the kit's ESD diodes, so signoff is given a netlist of our own,
build/esd/rf_esd.spice, which `make layout` writes from the drawn GDS with `rf_esd_netlist.py`. The
script finds which port each clamp pin is drawn on, by following the metal and via layers from each
port's label and from each pin label of the kit's cells, and stops if a pin reaches no port, two
ports or a port short. It then runs Magic's extraction on a copy that holds only the metal, vias and
labels, and keeps every capacitor of it, with Magic's substrate taken as vss. The kit's LVS deck
checks the same connectivity in `signoff run`.

Magic's coefficients give the pad net 43.5 fF to substrate, 14.6 fF to vcc and 11.7 fF to vss, about
70 fF in all: 25 fF of pad, 31 fF in the clamps' own interleaved Metal1 and Metal2, and 13 fF of
route. The estimate that the schematic used to carry was 48 fF.

## Results

`signoff run signoff/rf_esd.toml` on the drawn cell of commit 25f118e ended in SIGNOFF PASS: DRC with
the kit's deck, LVS, the extracted netlist and both rows of benches/esd_pad.sp, which drives the pad
with vcc and vss held.

| Figure at 5.9 GHz | tt | slow_cold | slow_hot | fast_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| Pad capacitance (fF) | 120.9 | 118.3 | 124.1 | 117.8 | 123.5 | 130 or less |
| Series resistance (ohm) | 0.61 | 0.57 | 0.66 | 0.57 | 0.65 | 20 or less |

The capacitance includes the clamps' junctions. The limit is the project's: the input and output
matches are set on 118 to 124 fF, and 6 fF more would start to detune them.
