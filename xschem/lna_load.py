"""Types out lna_load.sch: the collector tank's feed and de-Q resistor, the band switch and the 50 ohm match."""

from schgen import Schematic

# band switch
BAND_CAP = 9.3
SWITCH_W = 280.0
SWITCH_L = 0.45
SWITCH_FINGERS = 56
# 390 um of rppd folded in twelve stripes of the PCell's l. The model adds 0.727 um for each bend.
BIAS_RESISTOR_L = 31.835
BIAS_RESISTOR_BENDS = 11

# level shifter, as in trim_dac
LOGIC_L = 0.45
INVERTER_PMOS_W = 4.0
INVERTER_NMOS_W = 1.0
SHIFTER_NMOS_W = 4.0
SHIFTER_PMOS_W = 0.5
SHIFTER_PMOS_L = 2.0

# diffusion lengths of the kit's layout, outer and shared
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38

MOS_FORMAT = '"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'

PORTS = [("vcc", "inout"), ("vdd_logic", "inout"), ("band", "in"), ("in", "in"), ("feed", "inout"),
         ("out", "out"), ("vss", "inout")]

sheet = Schematic("lna_load", PORTS, "xschem/lna_load.py")


def um(value):
    return f"{value:.4g}u"


def pm2(value):
    return f"{value:.4g}p"


def mos(symbol, name, d, g, s, b, w, l, fingers=1, note=""):
    """Junctions as the kit's layout draws them: with an even finger count every drain strip is shared."""
    if fingers > 1 and fingers % 2:
        raise ValueError(f"{name}: odd finger count {fingers}")
    finger = w / fingers
    if fingers == 1:
        drain_area = source_area = finger * END_DIFFUSION
        drain_perimeter = source_perimeter = 2 * (finger + END_DIFFUSION)
    else:
        shared = (fingers - 2) / 2
        drain_area = finger * SHARED_DIFFUSION / 2 * fingers
        drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
        source_area = finger * (2 * END_DIFFUSION + shared * SHARED_DIFFUSION)
        source_perimeter = 2 * (finger * (2 + shared) + 2 * END_DIFFUSION + shared * SHARED_DIFFUSION)
    sheet.device(f"sg13g2_pr/{symbol}.sym", name, {"D": d, "G": g, "S": s, "B": b}, note=note,
                 model=symbol, w=um(w), l=um(l), ng=fingers, m=1, spiceprefix="X",
                 ad=pm2(drain_area), pd=um(drain_perimeter), **{"as": pm2(source_area)}, ps=um(source_perimeter),
                 format=MOS_FORMAT)


sheet.group("Supply feed")
sheet.device("sg13g2_pr/rppd.sym", "RFEED", {"P": "vcc", "M": "feed"}, note="190 ohm: drops 0.48 V so Q2 peaks under 1.40 V at fast_cold with the drawn pads",
             model="rppd", w="20e-6", l="14.6e-6", b=0, m=1, body="vss", spiceprefix="X")
sheet.device("sg13g2_pr/cap_cmim.sym", "CFEED", {"c0": "feed", "c1": "vss"}, note="10 pF: Lc's cold end at RF ground",
             model="cap_cmim", w="58e-6", l="58e-6", m=2, spiceprefix="X")

sheet.group("Collector tank")
sheet.device("sg13g2_pr/rsil.sym", "RDEQ", {"P": "feed", "M": "in"}, note="rsil de-Q: S21 near 15.5 dB extracted, K above 1",
             model="rsil", w="2e-6", l="115e-6", b=0, m=1, body="vss", spiceprefix="X")

# The switch sits on vss, not across the tank, because a source near vcc would never see enough gate drive.
# The off drain is held at half of vdd_logic from band_bar rather than at vcc by the shifter, so
# the RF swing neither forward-biases its junction nor passes the kit's 1.6 V drain-body limit.
sheet.group("Band switch")
sheet.device("sg13g2_pr/cap_cmim.sym", "CBAND", {"c0": "in", "c1": "band_drain"},
             note="131 fF, centres the low band at the slow corners on the drawn load with Lc kept at 2.2 nH",
             model="cap_cmim", w=um(BAND_CAP), l=um(BAND_CAP), m=1, spiceprefix="X")
mos("sg13_hv_nmos", "MBAND", "band_drain", "band_gate", "vss", "vss", SWITCH_W, SWITCH_L, SWITCH_FINGERS,
    "8.5 ohm on keeps CBAND's Q above 20 at 5.2 GHz, 98 fF off still leaves 5.9 GHz gain as it was")
sheet.device("sg13g2_pr/rppd.sym", "RBIAS", {"P": "band_bar", "M": "band_drain"},
             note="200 kohm, too large to load the off branch",
             model="rppd", w="0.5e-6", l=f"{BIAS_RESISTOR_L}e-6", b=BIAS_RESISTOR_BENDS, m=1, body="vss", spiceprefix="X")
sheet.device("sg13g2_pr/rppd.sym", "RBIASLOW", {"P": "band_drain", "M": "vss"},
             note="halves the off drain's bias, so its swing stays inside the kit's 1.6 V drain-body limit",
             model="rppd", w="0.5e-6", l=f"{BIAS_RESISTOR_L}e-6", b=BIAS_RESISTOR_BENDS, m=1, body="vss", spiceprefix="X")

# The pull-downs see only 1.08 V of gate drive at the slow corners, so the cross-coupled
# load they must overcome is narrow and long.
sheet.group("Level shifter")
mos("sg13_hv_pmos", "MINVP", "band_bar", "band", "vdd_logic", "vdd_logic", INVERTER_PMOS_W, LOGIC_L,
    note="wide, low hole mobility at 1.08 V")
mos("sg13_hv_nmos", "MINVN", "band_bar", "band", "vss", "vss", INVERTER_NMOS_W, LOGIC_L,
    note="static load only, kept small")
mos("sg13_hv_nmos", "MPULL", "shift_bar", "band", "vss", "vss", SHIFTER_NMOS_W, LOGIC_L,
    note="4 um overpowers the load at 1.08 V")
mos("sg13_hv_nmos", "MPULLBAR", "band_gate", "band_bar", "vss", "vss", SHIFTER_NMOS_W, LOGIC_L,
    note="4 um, also holds the off gate against the RF swing")
mos("sg13_hv_pmos", "MHOLD", "shift_bar", "band_gate", "vcc", "vcc", SHIFTER_PMOS_W, SHIFTER_PMOS_L,
    note="narrow and long so the pull-down wins")
mos("sg13_hv_pmos", "MHOLDBAR", "band_gate", "shift_bar", "vcc", "vcc", SHIFTER_PMOS_W, SHIFTER_PMOS_L,
    note="narrow and long so the pull-down wins")

sheet.group("Output match")
sheet.device("sg13g2_pr/cap_cmim.sym", "CM", {"c0": "in", "c1": "out"}, note="series match to 50 ohm",
             model="cap_cmim", w="14e-6", l="14e-6", m=1, spiceprefix="X")
sheet.device("sg13g2_pr/rppd.sym", "RSHUNT", {"P": "out", "M": "vss"}, note="1.5 kohm: output loss below the band, mu above 1",
             model="rppd", w="2e-6", l="11.5e-6", b=0, m=1, body="vss", spiceprefix="X")
# out's wire load (CM's bottom plate) now comes from the extracted layout, since an ideal
# capacitor in the schematic would fail LVS

sheet.write(".")
