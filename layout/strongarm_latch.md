# strongarm_latch layout

The comparator of the bias calibration is drawn by `strongarm_latch.tcl` in Magic over the kit's
own devices, in the same way as lna_core (see lna_core.md). `pcells.py` writes one GDS per device size
from build/xschem/strongarm_latch.spice, plus the 1 um ptap1 and ntap1 tiles that it writes for
every cell. The script places every device and draws every wire, via, tie and pin.

```
make build/gds/strongarm_latch.gds
signoff run signoff/strongarm_latch.toml
```

The cell is 130 by 175.6 um (0.0228 mm2). Everything that carries the differential signal is
symmetric about the vertical axis at x = 65 um.

## Floorplan

The two input filters take the bottom 63 um. C_inp sits on the left and C_inn on the right, each a
57.7 um cmim whose Metal5 bottom plate is stacked down to the substrate ring. The top plate leaves
its capacitor at the outer upper corner on TopMetal1 and is stacked down to Metal1 there. The rppd
of the filter stands right above that stack, and its far head is the input pin. Both filters are
drawn by one loop with the side as its only difference, so they are exact mirror images.

Above a row of substrate ties come five device rows, bottom up:

- A1 and A2, the NMOS of the latch (inputs MNfp/MNfn, cross-coupled MNlatp/MNlatn, reset MNrstfp/fn
  and the output inverters' NMOS);
- B, the PMOS pair, the charge dummies, the latch PMOS and the precharge devices;
- C and D, the PMOS and NMOS of the clock, tail, idle, SR latch and output gates, with MPtail
  beside the tail gate, centred on the axis. Each idle gate has its clocked pull-up in row C and
  its footer in row D.

Every device keeps its gate up. Its drain and source strips run down on Metal1 to a channel of
Metal2 tracks under the row, and its gate contact runs up to a channel over the row. Metal3 risers
join a net's tracks across channels. B and C share one NWell, tied by ntap1 tiles at the row ends
and on both sides of the pair, and no N+ area lies farther than 11 um from a substrate tie.

## Matching

The pair is `D A B B A B A A B D` (A MPinp0..3, B MPinn0..3, D a dummy with gate, source and drain on
vdd_logic), so both halves have their centroid on the axis. MPdummyinp and MPdummyinn stand on
either side of it with an ntap between, and the latch PMOS and precharge devices follow outside
them in mirrored order.

The schematic splits MNfp, MNfn, MNlatp and MNlatn into two units each (MNfp0/MNfp1 at 4 um and
so on), with the same total width and length. They are drawn as two cross quads over rows A1 and A2:
`MNlatp0 MNfp0 | MNfn0 MNlatn0` in A1 and `MNlatn1 MNfn1 | MNfp1 MNlatp1` in A2, each unit between
dummies tied to vss, so every pair has its centroid on the axis and between the rows. The output
inverters' NMOS close row A1 and the resets row A2, in mirrored pairs.

Devices right of the axis take their drain on the left strip. Each row is then its own mirror image
with every p net in the place of its n net, and each side of the pair and the latch has as many
units with the current flowing left as right.

The channels keep that symmetry. A track written `fp|fn` in the script carries fp left of the
axis and fn right of it, so the stubs of fp's left units and those of fn's right units, which
are mirror images, land on the same track. Plain tracks of a twin pair (fp and fn) join a net's
two halves and are drawn over one mirrored span. Every differential track lies between two shields (vss in the NMOS
channels, vdd_logic in the PMOS ones), and switching nets stay outside them. Each net's left riser
is mirrored by its twin's right riser, 1.5 um from the next. fp and fn, whose capacitance sets
the gain of the preamplifier, also keep an empty track to each shield.

In the extracted netlist fp and fn carry 19.92 fF of wiring each, op and on 48.42 fF and yp
and yn 25.79 fF, and no coupling of fp, yp or op differs from its twin's mirror coupling by more
than 0.01 fF. inp_f and inn_f, on 5 pF each, differ by up to 0.08 fF. MPtail is drawn in row C because at the end of row B its gate stub crossed inn_f's track
alone.

The first cut had one track per net in the order of first use. There op met clk, clkd and yp
where on met dp and clkb, and the latch decided the same way whatever the input. With shields but
one track per net, op was still 0.9% and yp 6% heavier than their twins and the nominal offset
read 0.49 mV.

## Charge dummies

MPdummyinp and MPdummyinn keep the gate charge on each filtered input steady across the clock.
In reset the pair is off and the dummies are on (idle high), and during a decision it is the
other way round. The two must swap at the same moment, because the inputs settle at different
rates. The inp side settles through 2 kohm and the 1 kohm filter on 5 pF (15 ns), the inn side
through 100 ohm (5.5 ns), so a common-mode kick that cancels in total but arrives in two parts
still leaves a differential error at the next strobe.

At the falling clock edge the tail gate turns MPtail off and the pair gives back about 22 mV of
charge on each input at tt. idle used to rise only through the NOR of dp and dn, that is after
the weak precharge devices had pulled op and on up and the buffers had switched. On the drawn
cell, with 45 fF of wiring on idle and 48 fF on op and on, that came 1.5 to 2 ns after the tail
fell. The dummies' charge then had less time to settle than the pair's, and with 50 ns to the
strobe every ns of lag left about 50 uV on the inp side at tt, more at the slow corners.

Each idle gate is therefore an AOI gate. MPidlepc and MPidlenc pull idle up from clk directly, in
step with the tail gate's own pull-up, and the footers MNidlepc and MNidlenc (gate clk) open the
pull-down in reset, so it cannot fight them while dp or dn is still high. With clk high the gates
are the plain NOR, and the dummies still turn off only once the latch has decided.

| latch_kick_mv, drawn cell | tt | slow_cold | slow_hot |
|---|---|---|---|
| idle from the NOR of dp and dn alone | 0.095 | 0.181 | 0.193 |
| idle also pulled up by clk (as drawn) | 0.018 | 0.041 | 0.038 |

The schematic now reads more kick than the drawn cell (0.086 mV at tt). It lacks the 1.65 fF of
wiring between idle and each filtered input, so there the dummies take back less charge than the
pair gives. Its earlier 0.02 mV came from the late idle offsetting that shortfall.

## Pins

| Pin | Layer | Edge | Span (um) |
|---|---|---|---|
| vss | Metal3 | bottom left | x 0 to 6, y 0 to 2 |
| inp | Metal3 | left | y 69.6 to 70.2 |
| vdd_logic | Metal3 | left | y 147.65 to 148.85 |
| clk | Metal3 | left | y 168.65 to 169.85 |
| inn | Metal3 | right | y 69.6 to 70.2 |
| comp | Metal3 | right | y 158.55 to 159.75 |

The labelled inner nets are inp_f, inn_f, fp, fn, yp, yn, op, on, dp, dn, tail, tailb, clkb, clkd,
idle, q, qn and the stack and footer nodes, so a bench can probe them on the extracted cell.

## Results

The figures below are from `signoff run signoff/strongarm_latch.toml -j 2` on the extracted
layout, run on the working tree over commit 7e01d33 with this cell's files not yet committed. It
ends in SIGNOFF PASS: DRC with the kit's KLayout deck, LVS, pex (521 fF of wiring), the five rows,
and the planted fault (tests/faults/latch_filter_wrong_side.patch, the filter capacitors listed the
wrong way round) refused by LVS. The kit-rule script runs on this cell from the whole IP's
configuration.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| latch_decision_time (ns) | at most 10 | 4.18 | 5.65 | 6.79 | 2.67 | 3.53 |
| latch_decides_high | at least 1 | 1 | 1 | 1 | 1 | 1 |
| latch_decides_low | at least 1 | 1 | 1 | 1 | 1 | 1 |
| latch_kickback (mV) | at most 0.1 | 0.018 | 0.041 | 0.038 | 0.040 | 0.048 |
| latch_offset, sigma of 20 samples (mV) | at most 1 | 0.719 | | | | |

The rest current of benches/latch.sp (latch_static_ua) reads 0.06 to 0.60 uA over the corners.
The same benches on the schematic, with `signoff sim ... --schematic`:

| Figure | Schematic | Extracted |
|---|---|---|
| latch_delay_ns at tt and slow_hot | 2.84, 4.44 | 4.18, 6.79 |
| latch_offset_mv, sigma of 20 samples at tt | 0.810 | 0.719 |
| latch_offset_mv without mismatch | -0.07 | -0.15 |
| latch_kick_mv at tt and slow_hot | 0.086, 0.048 | 0.018, 0.038 |

With 20 samples a sigma is known to about 16%, and the extracted netlist orders its devices
differently, so the same seed draws other mismatch on each. Two earlier cuts of this layout read
0.795 and 0.612 mV, so the figures agree within their spread. Before idle was pulled up by the
clock, the drawn cell read -0.24 mV without mismatch. The offset bench also feeds the inputs
through 2 kohm and 100 ohm and reads the third decision, so the late kick showed up there too.

## Known limits

The wiring slows the latch. Most of it is in op and on (48 fF of wiring each), fp and fn (20 fF)
and the idle net (50 fF), and the decision at slow_hot takes 6.79 ns on the extracted cell. At tt
most of the kick that remains comes from the tail node, which keeps falling slowly through the
pair in reset and pulls both inputs down a little until the strobe.

The extraction also overstates the idle node. Magic gives one finger of a charge dummy a source
of 68.7 um2 and 606 um of perimeter, on top of 0.855 um2 of drain for each finger, so the
extracted idle node carries 92 um2 and 762 um of junction. Drawn, both dummies and the drains of
the idle gates hold about 34 um2 and 204 um.

Moving the idle gates next to the charge dummies (into rows A1 and B) was tried. It made idle
only 3 fF lighter and dp and dn 21 fF heavier, made the decision slower and the kick larger, so the
idle gates stay in the logic rows.
