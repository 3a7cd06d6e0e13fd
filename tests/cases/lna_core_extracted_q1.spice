* lna_core as extraction names it: Q1's slices lose their schematic names
.subckt lna_core vcc gnd in emit degen out ibias sense iref
X44 casc base emit gnd npn13g2 nx=5
X45 casc base emit gnd npn13g2 nx=5
X52 ibias rbase remit gnd npn13g2 nx=1
XQ2 out cbase casc gnd npn13g2 nx=4
.ends
