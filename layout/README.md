# Layout

Every analog cell of the IP is drawn by a short Magic Tcl script of its own over the kit's devices.
`pcells.py` writes one GDS per device size from IHP's KLayout PCells, reading the sizes from the
cell's schematic netlist, and the script places those cells and draws every wire, via, tie, label
and port by hand. The procedures the scripts share (reading the netlist, rectangles, via stacks,
substrate ties, units of an m= device, pins) sit in `draw.tcl`. There is no router.

```
make layout          # every cell's GDS, rf_esd's netlist and the DAC's merged netlist
make floorplan       # doc/floorplan.png and the cells' areas
signoff run signoff/CELL.toml
```

| Cell | Script | Notes | Size (um) | Its own rows |
|---|---|---|---|---|
| lna_core | lna_core.tcl | lna_core.md | 333 x 444 | core-to-replica ratio |
| lna_load | lna_load.tcl | lna_load.md | 140 x 142 | tank resonance and output return loss in both bands |
| trim_dac | trim_dac.tcl | trim_dac.md | 237 x 235 | DNL and range over 64 codes, DNL over 20 samples |
| strongarm_latch | strongarm_latch.tcl | strongarm_latch.md | 130 x 176 | offset sigma, decision time, kickback |
| rf_esd | rf_esd.tcl | rf_esd.md | 80 x 134 | pad capacitance and series resistance |

Each cell has a configuration of kind analog, signoff/CELL.toml, with DRC on the kit's deck, LVS,
extraction and its rows at the five corners of signoff/corners.toml. The whole IP
(signoff/finebias_lna.toml) simulates every cell from its extracted netlist and runs our own
kit-rule script (`python3 -m finebias.kit_rules`, LU.b and the wide-line spacings) on all five.

Two cells are given a netlist of our own. Magic cannot extract the kit's ESD diodes, so
`rf_esd_netlist.py` writes rf_esd's from the drawn GDS (rf_esd.md). The DAC is drawn unit by unit,
and its 483 extracted devices made a start-up run about three times as long, so
`merge_units.py` merges the parallel units of Magic's netlist (written through `extract.toml`) into
one device of m units each, with every parasitic capacitor kept. The kit scales mismatch with
1/sqrt(m W L), so the merged netlist draws the same statistics.

`floorplan.py` places the five cells and the SAR macro side by side and measures the routes whose
resistance the top-level netlist names (rroute_ref, rroute_ibias, rroute_tap, rroute_sense).
