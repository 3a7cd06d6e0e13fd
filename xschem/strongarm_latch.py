#!/usr/bin/env python3
"""Comparator of the bias calibration loop: PMOS preamp, StrongARM latch, NOR SR latch."""

from schgen import Schematic

LV_NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
LV_PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
MOS_FORMAT = '"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'
DIFFUSION = 0.34

PAIR_UNITS = 4
PAIR_W = 10
PAIR_L = 0.5
TAIL_W = 1
DUMMY_W = 36
LATCH_IN_W = 8
LATCH_IN_L = 1
LATCH_W = 2
LATCH_L = 0.5
LATCH_UNITS = 2

sch = Schematic("strongarm_latch",
                [("vdd_logic", "inout"), ("vss", "inout"), ("clk", "in"),
                 ("inp", "in"), ("inn", "in"), ("comp", "out")],
                generator="xschem/strongarm_latch.py")


def mos(kind, name, drain, gate, source, w, l, ng=1, note=""):
    symbol, model, body = {"n": (LV_NMOS, "sg13_lv_nmos", "vss"),
                           "p": (LV_PMOS, "sg13_lv_pmos", "vdd_logic")}[kind]
    finger = w / ng
    area = finger * DIFFUSION * ng
    perimeter = 2 * (finger + DIFFUSION) * ng
    sch.device(symbol, name, {"D": drain, "G": gate, "S": source, "B": body}, note=note,
               model=model, w=f"{w:g}u", l=f"{l:g}u", ng=ng, m=1, spiceprefix="X",
               ad=f"{area:.4g}p", **{"as": f"{area:.4g}p"}, pd=f"{perimeter:.4g}u", ps=f"{perimeter:.4g}u",
               format=MOS_FORMAT)


def inverter(name, output, input, wn, wp, note=""):
    mos("n", f"MN{name}", output, input, "vss", wn, 0.13, note=note)
    mos("p", f"MP{name}", output, input, "vdd_logic", wp, 0.13, note=note)


def pending(name, output, outer, inner, wn, wp, note=""):
    # NOR of the latch buffers, forced high by the clock in reset so the dummies turn on with
    # the pair's turn-off rather than after the latch nodes have precharged. The footer keeps
    # the pull-down from fighting the clock's pull-up until dp and dn have fallen.
    mos("n", f"MN{name}a", output, outer, f"{name}_foot", wn, 0.13, note=note)
    mos("n", f"MN{name}b", output, inner, f"{name}_foot", wn, 0.13, note=note)
    mos("n", f"MN{name}c", f"{name}_foot", "clk", "vss", 2 * wn, 0.13,
        note="footer, twice a pull-down so idle still falls quickly")
    mos("p", f"MP{name}a", f"{name}_stack", outer, "vdd_logic", wp, 0.13, note=note)
    mos("p", f"MP{name}b", output, inner, f"{name}_stack", wp, 0.13, note=note)
    mos("p", f"MP{name}c", output, "clk", "vdd_logic", wp, 0.13,
        note="as wide as the stack, idle up with the tail gate")


def nor2(name, output, outer, inner, wn, wp, note=""):
    # outer input on the supply side of the PMOS stack, so both latch outputs see the same load
    mos("n", f"MN{name}a", output, outer, "vss", wn, 0.13, note=note)
    mos("n", f"MN{name}b", output, inner, "vss", wn, 0.13, note=note)
    mos("p", f"MP{name}a", f"{name}_stack", outer, "vdd_logic", wp, 0.13, note=note)
    mos("p", f"MP{name}b", output, inner, f"{name}_stack", wp, 0.13, note=note)


sch.group("Input filters")
for side in ("inp", "inn"):
    sch.device("sg13g2_pr/rppd.sym", f"R{side}", {"P": side, "M": f"{side}_f"},
               note="filter 1 kohm", model="rppd", w="1u", l="3.62u", b=0, m=1, body="vss", spiceprefix="X")
    sch.device("sg13g2_pr/cap_cmim.sym", f"C{side}", {"c0": f"{side}_f", "c1": "vss"},
               note="filter 5 pF, kickback to common mode", model="cap_cmim", w="57.7u", l="57.7u", m=1,
               spiceprefix="X")

# The tail turns on three gate delays after the reset devices let go, and off together
# with them, so the reset devices never fight the pair while the decision starts.
sch.group("Clock and tail gate")
inverter("clk", "clkb", "clk", 2, 4, note="drives reset gates")
inverter("clkd", "clkd", "clkb", 0.5, 1, note="tail delay")
mos("n", "MNtailba", "tailb", "clk", "tail_stack", 1, 0.13, note="tail gate NAND")
mos("n", "MNtailbb", "tail_stack", "clkd", "vss", 1, 0.13, note="tail gate NAND")
mos("p", "MPtailba", "tailb", "clk", "vdd_logic", 1, 0.13, note="tail gate NAND")
mos("p", "MPtailbb", "tailb", "clkd", "vdd_logic", 1, 0.13, note="tail gate NAND")

# The pair integrates onto fp and fn, which reset low
sch.group("PMOS pair")
mos("p", "MPtail", "tail", "tailb", "vdd_logic", TAIL_W, 0.5, note="limits pair current, keeps gm/I high")
for unit in range(PAIR_UNITS):
    for side, drain in (("inp", "fp"), ("inn", "fn")):
        mos("p", f"MP{side}{unit}", drain, f"{side}_f", "tail", PAIR_W, PAIR_L,
            note="offset: 20 um2 per side in 4 units")
for node in ("fp", "fn"):
    mos("n", f"MNrst{node}", node, "clkb", "vss", 4, 0.13, note="fast reset, ends latch crowbar")

# The StrongARM latch is driven by fp and fn rather than by the inputs. At 0.2 V input
# common mode the pair alone leaves no headroom for the latch, and the latch mismatch
# then reached the input almost unattenuated.
sch.group("StrongARM latch")
# Inputs and cross-coupled pair in two units a side, drawn as a common centroid
for unit in range(LATCH_UNITS):
    mos("n", f"MNfp{unit}", "yn", "fp", "vss", LATCH_IN_W / LATCH_UNITS, LATCH_IN_L,
        note="latch input, offset / preamp gain")
    mos("n", f"MNfn{unit}", "yp", "fn", "vss", LATCH_IN_W / LATCH_UNITS, LATCH_IN_L,
        note="latch input, offset / preamp gain")
for unit in range(LATCH_UNITS):
    mos("n", f"MNlatp{unit}", "op", "on", "yp", LATCH_W / LATCH_UNITS, LATCH_L, note="latch nmos")
    mos("n", f"MNlatn{unit}", "on", "op", "yn", LATCH_W / LATCH_UNITS, LATCH_L, note="latch nmos")
mos("p", "MPlatp", "op", "on", "vdd_logic", LATCH_W, LATCH_L, note="latch pmos")
mos("p", "MPlatn", "on", "op", "vdd_logic", LATCH_W, LATCH_L, note="latch pmos")
sch.row()
for node in ("op", "on", "yp", "yn"):
    mos("p", f"MPpre{node}", node, "clk", "vdd_logic", 0.5, 0.13, note="precharge high, weak against crowbar")

# One inverter per side gives dp and dn, low in reset, with a load that does not depend
# on the held state. A NOR input on the latch nodes showed about 1 mV of hysteresis.
sch.group("Latch buffers")
inverter("dp", "dp", "op", 0.5, 1, note="state-independent load")
inverter("dn", "dn", "on", 0.5, 1, note="state-independent load")

# Charge dummies on the filtered inputs turn on at reset as the pair turns off, so the
# reset kick cancels. They turn off only once the latch has decided (idle falls), so
# their own kick lands after the decision. Two half gates with swapped inputs keep
# the load on dp and dn equal.
sch.group("Charge dummies")
pending("idlep", "idle", "dp", "dn", 1, 2, note="decision pending, drives dummies")
pending("idlen", "idle", "dn", "dp", 1, 2, note="decision pending, drives dummies")
for side in ("inp", "inn"):
    mos("p", f"MPdummy{side}", "idle", f"{side}_f", "idle", DUMMY_W, PAIR_L, ng=8,
        note="cancels pair channel charge")

sch.group("SR latch and output")
nor2("set", "qn", "dp", "q", 0.5, 2, note="NOR SR latch")
nor2("clr", "q", "dn", "qn", 0.5, 2, note="NOR SR latch")
inverter("out", "comp", "qn", 1, 2, note="drives 10 fF")

sch.write(".")
