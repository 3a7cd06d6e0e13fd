"""Types out lna_load.sch: the Q-10 collector tank, its de-Q resistor and the 50 ohm match."""

from schgen import Schematic

PORTS = [("vcc", "inout"), ("in", "in"), ("out", "out"), ("vss", "inout")]
LC = "2.2n"

sheet = Schematic("lna_load", PORTS, "xschem/lna_load.py")

sheet.group("Supply feed")
sheet.device("sg13g2_pr/rppd.sym", "RFEED", {"P": "vcc", "M": "feed"}, note="150 ohm: drops 0.38 V so Q2 does not take the supply excess",
             model="rppd", w="20e-6", l="11.3e-6", b=0, m=1, body="vss", spiceprefix="X")
sheet.device("sg13g2_pr/cap_cmim.sym", "CFEED", {"c0": "feed", "c1": "vss"}, note="10 pF: Lc's cold end at RF ground",
             model="cap_cmim", w="58e-6", l="58e-6", m=2, spiceprefix="X")

sheet.group("Collector tank")
sheet.device("ind.sym", "LC", {"p": "feed", "m": "in"}, note="Lc: tank with Q2 and the match at 5.9 GHz",
             value=LC, spiceprefix="X", format='"@spiceprefix@name @pinlist ind_q10 l=@value"')
sheet.device("sg13g2_pr/rsil.sym", "RDEQ", {"P": "feed", "M": "in"}, note="rsil de-Q: S21 near 15.5 dB extracted, K above 1",
             model="rsil", w="2e-6", l="115e-6", b=0, m=1, body="vss", spiceprefix="X")

sheet.group("Output match")
sheet.device("sg13g2_pr/cap_cmim.sym", "CM", {"c0": "in", "c1": "out"}, note="series match to 50 ohm",
             model="cap_cmim", w="14e-6", l="14e-6", m=1, spiceprefix="X")
sheet.device("sg13g2_pr/rppd.sym", "RSHUNT", {"P": "out", "M": "vss"}, note="1.5 kohm: output loss below the band, mu above 1",
             model="rppd", w="2e-6", l="11.5e-6", b=0, m=1, body="vss", spiceprefix="X")
sheet.device("capa.sym", "CW_out", {"p": "out", "m": "vss"}, note="CM bottom plate estimate 1.4f", value="1.4f", m=1)

sheet.write(".")
