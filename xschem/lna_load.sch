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
T {150 ohm: drops 0.38 V so Q2 does not take the supply excess} 260 160 0 0 0.25 0.25 {}
T {10 pF: Lc's cold end at RF ground} 780 160 0 0 0.25 0.25 {}
T {Lc: tank with Q2 and the match at 5.9 GHz} 1300 160 0 0 0.25 0.25 {}
T {rsil de-Q: S21 near 15.5 dB extracted, K above 1} 1820 160 0 0 0.25 0.25 {}
T {series match to 50 ohm} 260 420 0 0 0.25 0.25 {}
T {1.5 kohm: output loss below the band, mu above 1} 780 420 0 0 0.25 0.25 {}
T {CM bottom plate estimate 1.4f} 1300 420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RFEED model=rppd w=20e-6 l=11.3e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CFEED model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l3 lab=feed}
C {lab_pin.sym} 720 230 0 0 {name=l4 lab=gnd}
C {ind.sym} 1240 200 0 0 {name=LC value=2.2n spiceprefix=X format="@spiceprefix@name @pinlist ind_q10 l=@value"}
C {lab_pin.sym} 1240 170 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 1240 230 0 0 {name=l6 lab=in}
C {sg13g2_pr/rsil.sym} 1760 200 0 0 {name=RDEQ model=rsil w=2e-6 l=115e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l7 lab=feed}
C {lab_pin.sym} 1760 230 0 0 {name=l8 lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 460 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l9 lab=in}
C {lab_pin.sym} 200 490 0 0 {name=l10 lab=out}
C {sg13g2_pr/rppd.sym} 720 460 0 0 {name=RSHUNT model=rppd w=2e-6 l=11.5e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l11 lab=out}
C {lab_pin.sym} 720 490 0 0 {name=l12 lab=gnd}
C {capa.sym} 1240 460 0 0 {name=CW_out value=1.4f m=1}
C {lab_pin.sym} 1240 430 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1240 490 0 0 {name=l14 lab=gnd}
