"""Types out lna_load.sch: the Q-10 collector tank, its de-Q resistor and the 50 ohm match."""

from schgen import Schematic

PORTS = [("vcc", "inout"), ("in", "in"), ("out", "out"), ("gnd", "inout")]
LC = "2.2n"

sheet = Schematic("lna_load", PORTS, "xschem/lna_load.py")

sheet.device("ind.sym", "LC", {"p": "vcc", "m": "in"}, note="Lc: tank with Q2 and the match at 5.9 GHz",
             value=LC, spiceprefix="X", format='"@spiceprefix@name @pinlist ind_q10 l=@value"')
sheet.device("sg13g2_pr/rsil.sym", "RDEQ", {"P": "vcc", "M": "in"}, note="rsil de-Q: S21 near 16 dB, K above 1",
             model="rsil", w="2e-6", l="100e-6", b=0, m=1, body="gnd", spiceprefix="X")
sheet.device("sg13g2_pr/cap_cmim.sym", "CM", {"c0": "in", "c1": "out"}, note="series match to 50 ohm",
             model="cap_cmim", w="14e-6", l="14e-6", m=1, spiceprefix="X")
sheet.device("sg13g2_pr/rppd.sym", "RSHUNT", {"P": "out", "M": "gnd"}, note="1.5 kohm: output loss below the band, mu above 1",
             model="rppd", w="2e-6", l="11.5e-6", b=0, m=1, body="gnd", spiceprefix="X")
sheet.write(".")
