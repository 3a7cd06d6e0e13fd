#!/usr/bin/env python3
"""Types out trim_dac.sch, the 6-bit current DAC that sets the LNA replica bias."""

from schgen import Schematic

I_NOM = 0.474e-3
PMOS_RATIO = 2

# reference, fed from outside the cell
I_REF = 100e-6
R_REF = 2000.0
V_REF = I_REF * R_REF

# range: I_out = I_NOM * (0.65 + 0.8 * code / 63)
LSB_OUT = 0.8 / 63 * I_NOM
LSB_SINK = LSB_OUT / PMOS_RATIO
FIXED_UNITS = 0.65 * 63 / 0.8
R_UNIT = V_REF / LSB_SINK

# rppd at w=1u and 0.2 V, fitted at tt
RPPD_PER_UM = 256.92
RPPD_HEADS = 70.0

# sink unit, one LSB
SINK_W = 4.0
SINK_L = 2.0
DIODE_FINGERS = round(I_REF / LSB_SINK)
DIODE_W = SINK_W * I_REF / LSB_SINK / DIODE_FINGERS

# switches and level shifters
SWITCH_W = 1.0
SWITCH_L = 0.45
INVERTER_PMOS_W = 4.0
INVERTER_NMOS_W = 1.0
SHIFTER_NMOS_W = 4.0
SHIFTER_PMOS_W = 0.5
SHIFTER_PMOS_L = 2.0
DRIVER_PMOS_W = 4.0
DRIVER_NMOS_W = 2.0

# output mirror
PMOS_W = 20.0
PMOS_L = 2.0
PMOS_INPUT = 20

MOS_FORMAT = '"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'

ports = [("vcc", "inout"), ("vdd_logic", "inout"), ("vss", "inout")]
ports += [(f"code{bit}", "in") for bit in range(6)]
ports += [("iref", "in"), ("ref", "inout"), ("iout", "out")]
sch = Schematic("trim_dac", ports, generator="xschem/trim_dac.py")


def um(value):
    return f"{value:.4g}u"


def mos(symbol, name, d, g, s, b, w, l, m, note=""):
    area = f"{w * 0.34:.4g}p"
    perimeter = um(2 * (w + 0.34))
    sch.device(f"sg13g2_pr/{symbol}.sym", name, {"D": d, "G": g, "S": s, "B": b}, note=note,
               model=symbol, w=um(w), l=um(l), ng=1, m=m, spiceprefix="X",
               ad=area, pd=perimeter, **{"as": area}, ps=perimeter, format=MOS_FORMAT)


def rppd(name, p, n, ohms, m, note=""):
    length = (ohms - RPPD_HEADS) / RPPD_PER_UM
    sch.device("sg13g2_pr/rppd.sym", name, {"P": p, "M": n}, note=note,
               model="rppd", w="1u", l=um(length), b=0, m=m, body="vss", spiceprefix="X")


def degeneration(bit, top):
    """R_UNIT / 2**bit from R_UNIT/8 segments, so every bit has the same heads per square."""
    segment = R_UNIT / 8
    weight = 2 ** bit
    if weight >= 8:
        rppd(f"RDEG{bit}", top, "vss", segment, weight // 8, f"R_unit/{weight}: {weight // 8} x R_unit/8 in parallel")
        return
    count = 8 // weight
    nets = [top] + [f"deg{bit}_{index}" for index in range(1, count)] + ["vss"]
    for index in range(count):
        note = f"R_unit/{weight}: {count} x R_unit/8 in series" if index == 0 else ""
        rppd(f"RDEG{bit}_{index}", nets[index], nets[index + 1], segment, 1, note)


sch.group("Reference diode")
mos("sg13_hv_nmos", "MREF", "iref", "iref", "ref", "vss", DIODE_W, SINK_L, DIODE_FINGERS,
    f"I_ref at the sink density, {DIODE_FINGERS} unit fingers")

sch.group("Fixed sink")
mos("sg13_hv_nmos", "MFIXON", "sum", "vcc", "fix_drain", "vss", SWITCH_W, SWITCH_L, int(FIXED_UNITS),
    "always on, same drop as a steering switch")
mos("sg13_hv_nmos", "MFIX", "fix_drain", "iref", "fix_source", "vss", SINK_W, SINK_L, int(FIXED_UNITS),
    f"fixed {FIXED_UNITS:.2f} LSB for 0.65 I_nom")
rppd("RFIX", "fix_source", "vss", R_UNIT / FIXED_UNITS * 8, 8, f"R_unit/{FIXED_UNITS:.2f} as 8 in parallel")

# Every sink conducts at every code, so a code change does not kick the shared gate line.
sch.group("Binary sinks and steering switches")
for bit in range(6):
    sch.row()
    weight = 2 ** bit
    mos("sg13_hv_nmos", f"MSTEER{bit}", "sum", f"steer{bit}", f"drain{bit}", "vss", SWITCH_W, SWITCH_L, weight,
        f"steering pair, scaled by {weight}")
    mos("sg13_hv_nmos", f"MDUMP{bit}", "vcc", f"dump{bit}", f"drain{bit}", "vss", SWITCH_W, SWITCH_L, weight,
        "dump side, equal to the steering side")
    mos("sg13_hv_nmos", f"MSINK{bit}", f"drain{bit}", "iref", f"source{bit}", "vss", SINK_W, SINK_L, weight,
        f"{weight} LSB at the diode density")
    degeneration(bit, f"source{bit}")

# An hv pull-down sees only 1.08 V of gate drive at the slow corner, so the
# cross-coupled pmos it has to overcome is kept narrow and long.
sch.group("Level shifters and switch drivers")
for bit in range(6):
    sch.row()
    mos("sg13_hv_pmos", f"MINVP{bit}", f"code_bar{bit}", f"code{bit}", "vdd_logic", "vdd_logic",
        INVERTER_PMOS_W, SWITCH_L, 1, "complement at vdd_logic")
    mos("sg13_hv_nmos", f"MINVN{bit}", f"code_bar{bit}", f"code{bit}", "vss", "vss",
        INVERTER_NMOS_W, SWITCH_L, 1, "complement at vdd_logic")
    mos("sg13_hv_nmos", f"MPULL{bit}", f"shift_bar{bit}", f"code{bit}", "vss", "vss",
        SHIFTER_NMOS_W, SWITCH_L, 1, "pull-down wins at 1.08 V")
    mos("sg13_hv_nmos", f"MPULLBAR{bit}", f"shift{bit}", f"code_bar{bit}", "vss", "vss",
        SHIFTER_NMOS_W, SWITCH_L, 1, "pull-down wins at 1.08 V")
    mos("sg13_hv_pmos", f"MHOLD{bit}", f"shift_bar{bit}", f"shift{bit}", "vcc", "vcc",
        SHIFTER_PMOS_W, SHIFTER_PMOS_L, 1, "weak cross-coupled load")
    mos("sg13_hv_pmos", f"MHOLDBAR{bit}", f"shift{bit}", f"shift_bar{bit}", "vcc", "vcc",
        SHIFTER_PMOS_W, SHIFTER_PMOS_L, 1, "weak cross-coupled load")

    # The shifter falls fast and rises slowly, and these inverters flip that, so the new
    # switch turns on before the old one turns off and the sink drain never collapses.
    mos("sg13_hv_pmos", f"MSTEERP{bit}", f"steer{bit}", f"shift_bar{bit}", "vcc", "vcc",
        DRIVER_PMOS_W, SWITCH_L, 1, "make-before-break driver")
    mos("sg13_hv_nmos", f"MSTEERN{bit}", f"steer{bit}", f"shift_bar{bit}", "vss", "vss",
        DRIVER_NMOS_W, SWITCH_L, 1, "make-before-break driver")
    mos("sg13_hv_pmos", f"MDUMPP{bit}", f"dump{bit}", f"shift{bit}", "vcc", "vcc",
        DRIVER_PMOS_W, SWITCH_L, 1, "make-before-break driver")
    mos("sg13_hv_nmos", f"MDUMPN{bit}", f"dump{bit}", f"shift{bit}", "vss", "vss",
        DRIVER_NMOS_W, SWITCH_L, 1, "make-before-break driver")

sch.group("Output mirror")
mos("sg13_hv_pmos", "MSUM", "sum", "sum", "vcc", "vcc", PMOS_W, PMOS_L, PMOS_INPUT,
    "sink sum, Vsg near 1.1 V at 0.4 mA")
mos("sg13_hv_pmos", "MOUT", "iout", "sum", "vcc", "vcc", PMOS_W, PMOS_L, PMOS_INPUT * PMOS_RATIO,
    f"1:{PMOS_RATIO} to the replica")

sch.write(".")
