"""Types out rf_esd.sch: the kit's 2 kV diodes at one RF pad."""

from schgen import Schematic

# The pad's own capacitance is not drawn here: the cell is drawn, and its extracted netlist
# (layout/rf_esd_netlist.py) carries the pad and route metal.
sheet = Schematic("rf_esd", [("vcc", "inout"), ("vss", "inout"), ("pad", "inout")], "xschem/rf_esd.py")

sheet.group("Pad clamps")
sheet.device("sg13g2_pr/diodevdd_2kv.sym", "DVDD", {"vdd": "vcc", "pad": "pad", "vss": "vss"},
             note="positive zap into vcc, then the pad ring's rail clamp", model="diodevdd_2kv", m=1,
             spiceprefix="X")
sheet.device("sg13g2_pr/diodevss_2kv.sym", "DVSS", {"vdd": "vcc", "pad": "pad", "vss": "vss"},
             note="negative zap straight from vss", model="diodevss_2kv", m=1, spiceprefix="X")

sheet.write(".")
