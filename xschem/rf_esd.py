"""Types out rf_esd.sch: the kit's 2 kV diodes at one RF pad, with the pad's own capacitance."""

from schgen import Schematic

# An 80 um pad of TopMetal2 over TopMetal1, with nothing lower under it. TopMetal1 sets the
# capacitance to substrate: 6400 um2 at 5.649 aF/um2 and 320 um of edge at 37.38 aF/um.
PAD_C = "48f"

sheet = Schematic("rf_esd", [("vcc", "inout"), ("vss", "inout"), ("pad", "inout")], "xschem/rf_esd.py")

sheet.group("Pad clamps")
sheet.device("sg13g2_pr/diodevdd_2kv.sym", "DVDD", {"vdd": "vcc", "pad": "pad", "vss": "vss"},
             note="positive zap into vcc, then the pad ring's rail clamp", model="diodevdd_2kv", m=1,
             spiceprefix="X")
sheet.device("sg13g2_pr/diodevss_2kv.sym", "DVSS", {"vdd": "vcc", "pad": "pad", "vss": "vss"},
             note="negative zap straight from vss", model="diodevss_2kv", m=1, spiceprefix="X")

sheet.group("Pad metal")
sheet.device("capa.sym", "CPAD", {"p": "pad", "m": "vss"}, note="pad metal to substrate, estimated",
             value=PAD_C, m=1)

sheet.write(".")
