v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_load: written by xschem/lna_load.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=gnd}
T {Lc: tank with Q2 and the match at 5.9 GHz} 260 160 0 0 0.25 0.25 {}
T {rsil de-Q: S21 near 16 dB, K above 1} 780 160 0 0 0.25 0.25 {}
T {series match to 50 ohm} 1300 160 0 0 0.25 0.25 {}
T {1.5 kohm: output loss below the band, mu above 1} 1820 160 0 0 0.25 0.25 {}
C {ind.sym} 200 200 0 0 {name=LC value=2.2n spiceprefix=X format="@spiceprefix@name @pinlist ind_q10 l=@value"}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=in}
C {sg13g2_pr/rsil.sym} 720 200 0 0 {name=RDEQ model=rsil w=2e-6 l=100e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 720 230 0 0 {name=l4 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l5 lab=in}
C {lab_pin.sym} 1240 230 0 0 {name=l6 lab=out}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=RSHUNT model=rppd w=2e-6 l=11.5e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l7 lab=out}
C {lab_pin.sym} 1760 230 0 0 {name=l8 lab=gnd}
