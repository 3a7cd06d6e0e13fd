"""Types out lna_core.sch: the cascode core, its replica bias and the cascode-base stack."""

from schgen import Schematic

HBT = "sg13g2_pr/npn13G2.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"

Q1_DEVICES = 8          # Q1 = 8 x Nx=5: Nx 40 at 62.5 uA per emitter, 0.58 x Nx50
Q1_NX = 5
REPLICA_DEVICES = 8     # replica = 8 x Nx=1: core/replica = 5, 0.5 mA

# Cascode-base divider, 0.52 of vcc above two VBE
RTOP_L, RBOT_L = "29.3e-6", "31.8e-6"

# Five times the core's DC emitter return (Le's loss resistor and the drawn return metal)
RRET_W, RRET_L = "6e-6", "1.04e-6"
RRET_NOTE = "2.70 ohm: with its metal, 5 x the core return (Le loss and metal)"

# Near sqrt(L/C) of the bond wires and the supply decap
RDAMP_W, RDAMP_L = "30e-6", "0.5e-6"

PORTS = [("vcc", "inout"), ("vss", "inout"), ("in", "in"), ("emit", "inout"), ("degen", "inout"),
         ("out", "out"), ("ibias", "in"), ("sense", "out"), ("iref", "inout"), ("ref_tap", "out")]

sheet = Schematic("lna_core", PORTS, "xschem/lna_core.py")


def hbt(name, c, b, e, nx, note="", above=None):
    sheet.device(HBT, name, {"C": c, "B": b, "E": e, "S": "vss"}, note=note, above=above,
                 model="npn13G2", spiceprefix="X", Nx=nx)


def rppd(name, p, m, w, l, note=""):
    sheet.device(RPPD, name, {"P": p, "M": m}, note=note, model="rppd", w=w, l=l,
                 b=0, m=1, body="vss", spiceprefix="X")


def cmim(name, top, bottom, w, l, m=1, note=""):
    sheet.device(CMIM, name, {"c0": top, "c1": bottom}, note=note, model="cap_cmim",
                 w=w, l=l, m=m, spiceprefix="X")


# Q2 sits over the first Q1 slice, so its emitter meets Q1's collector on the sheet
sheet.group("Q2, cascode")
hbt("Q2", "out", "cbase", "casc", 4, note="cascode: 0.6 mA per emitter, low C at out", above="Q1_0")

sheet.group("Q1, input device")
cmim("CB", "in", "base", "40e-6", "40e-6", note="Cb 2.4 pF: DC block, part of the match")
for index in range(Q1_DEVICES):
    hbt(f"Q1_{index}", "casc", "base", "emit", Q1_NX,
        note="Q1 slice: 8 x Nx=5 averages the 10% area draw" if index == 0 else "")

# Below Le and bypassed at RF, with C_E's bottom plate on the RF ground
sheet.group("Emitter degeneration")
for index in range(5):
    rppd(f"RE_{index}", "degen", "vss", "2e-6", "2.816e-6",
         note="R_E = 5 replica units in parallel: 80 ohm, 0.2 V" if index == 0 else "")
cmim("CE", "degen", "vss", "65e-6", "65e-6", m=16, note="C_E 101 pF: above 100 pF for low-band stability")

sheet.group("Replica mirror")
rppd("RCOMP", "ibias", "rbase", "1e-6", "96.2e-6", note="R_comp 25 kohm = 5 x R_iso: same base drop as Q1")
for index in range(REPLICA_DEVICES):
    hbt(f"QR_{index}", "ibias", "rbase", "remit", 1,
        note="replica: 8 x Nx=1 at the core density" if index == 0 else "")
sheet.device("sg13g2_pr/rsil.sym", "RRET", {"P": "remit", "M": "sense"}, note=RRET_NOTE,
             model="rsil", w=RRET_W, l=RRET_L, b=0, m=1, body="vss", spiceprefix="X")
rppd("REREP", "sense", "vss", "2e-6", "2.816e-6", note="R_Erep unit 400 ohm: 0.2 V at 0.5 mA")

# R_ref is five R_Erep units and half an LSB
sheet.group("Bias resistors")
rppd("RISO", "ibias", "base", "1e-6", "19.1e-6", note="R_iso 5 kohm: low-band shunt conductance, 0.25 dB NF")
chain = ["iref"] + [f"refchain{index}" for index in range(1, 6)]
for index in range(5):
    rppd(f"RREF_{index}", chain[index], chain[index + 1], "2e-6", "2.816e-6",
         note="R_ref = 5 R_Erep units at 100 uA" if index == 0 else "")
rppd("RHALF", chain[5], "vss", "23.5e-6", "0.5e-6", note="8.5 ohm centres the truncating SAR between the corners' nominal crossings")
rppd("RTAP", "iref", "ref_tap", "2e-6", "0.5e-6", note="Kelvin tap at R_ref's top for the latch: no current, so the iref route's drop stays out of the trim")

# Two diode drops under a divider split VCE between Q1 and Q2
sheet.group("Cascode-base stack")
rppd("RTOP", "vcc", "cbase", "1e-6", RTOP_L, note="7.7 kohm: 60 uA stack, 0.1 mA budget")
rppd("RBOT", "cbase", "stack1", "1e-6", RBOT_L, note="8.3 kohm: 0.52 of vcc above two VBE, so Q1 avalanches little")
hbt("QD1", "stack1", "stack1", "stack2", 1, note="diode drop tracking VBE2")
hbt("QD2", "stack2", "stack2", "vss", 1, note="second drop, Nx=1 like QD1")

sheet.group("Decoupling")
cmim("CBIAS", "ibias", "vss", "50e-6", "50e-6", m=2, note="bias line decap 7.5 pF")
cmim("CCASC", "cbase", "vss", "60e-6", "60e-6", m=2, note="cascode base decap 10.8 pF: K above 1 to 20 GHz")
rppd("RDAMP", "vcc", "vcc_decap", RDAMP_W, RDAMP_L, note="damps the decap against the supply and ground bond wires")
cmim("CVCC", "vcc_decap", "vss", "65e-6", "65e-6", m=4, note="supply decap 25 pF")

sheet.write(".")
