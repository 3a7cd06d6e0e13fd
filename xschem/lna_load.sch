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
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {Supply feed} 0 0 0 0 0.6 0.6 {}
T {Collector tank} 0 299 0 0 0.6 0.6 {}
T {Output match} 0 598 0 0 0.6 0.6 {}
T {150 ohm: drops 0.38 V so Q2
does not take the supply excess} 100 60 0 0 0.25 0.25 {}
T {10 pF: Lc's cold end at RF ground} 451.5 77 0 0 0.25 0.25 {}
T {Lc: tank with Q2 and
the match at 5.9 GHz} 100 359 0 0 0.25 0.25 {}
T {rsil de-Q: S21 near 15.5
dB extracted, K above 1} 380 359 0 0 0.25 0.25 {}
T {series match to 50 ohm} 100 675 0 0 0.25 0.25 {}
T {1.5 kohm: output loss
below the band, mu above 1} 393 658 0 0 0.25 0.25 {}
T {CM bottom plate estimate 1.4f} 712 675 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 159 0 0 {name=RFEED model=rppd w=20e-6 l=11.3e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 129 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 120 189 0 0 {name=l2 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 471.5 159 0 0 {name=CFEED model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 471.5 129 0 0 {name=l3 lab=feed}
C {lab_pin.sym} 471.5 189 0 0 {name=l4 lab=vss}
C {ind.sym} 120 458 0 0 {name=LC value=2.2n spiceprefix=X format="@spiceprefix@name @pinlist ind_q10 l=@value"}
C {lab_pin.sym} 120 428 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 120 488 0 0 {name=l6 lab=in}
C {sg13g2_pr/rsil.sym} 400 458 0 0 {name=RDEQ model=rsil w=2e-6 l=115e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 400 428 0 0 {name=l7 lab=feed}
C {lab_pin.sym} 400 488 0 0 {name=l8 lab=in}
C {sg13g2_pr/cap_cmim.sym} 120 757 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 727 0 0 {name=l9 lab=in}
C {lab_pin.sym} 120 787 0 0 {name=l10 lab=out}
C {sg13g2_pr/rppd.sym} 413 757 0 0 {name=RSHUNT model=rppd w=2e-6 l=11.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 413 727 0 0 {name=l11 lab=out}
C {lab_pin.sym} 413 787 0 0 {name=l12 lab=vss}
C {capa.sym} 732 757 0 0 {name=CW_out value=1.4f m=1}
C {lab_pin.sym} 732 727 0 0 {name=l13 lab=out}
C {lab_pin.sym} 732 787 0 0 {name=l14 lab=vss}
