* lna_core cut down to its HBTs, for the Nx parser
.subckt lna_core vcc gnd in emit degen out ibias sense iref
XQ1_0 casc base emit gnd npn13G2 Nx=5
XQ1_1 casc base emit gnd npn13G2 Nx=5
XQ1_2 casc base emit gnd npn13G2 Nx=3
XQ2 out cbase casc gnd npn13G2 Nx=4
XQR_0 ibias rbase remit gnd npn13G2 Nx=1
.ends
.subckt other a b
XQ1_9 a b emit 0 npn13G2 Nx=10
.ends
