v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_esd: written by xschem/rf_esd.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=pad}
T {Pad clamps} 0 0 0 0 0.6 0.6 {}
T {positive zap into vcc, then
the pad ring's rail clamp} 100 60 0 0 0.25 0.25 {}
T {negative zap straight from vss} 425.5 77 0 0 0.25 0.25 {}
C {sg13g2_pr/diodevdd_2kv.sym} 120 159 0 0 {name=DVDD model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 120 129 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 120 189 0 0 {name=l2 lab=pad}
C {lab_pin.sym} 90 159 0 0 {name=l3 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 445.5 159 0 0 {name=DVSS model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 415.5 159 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 445.5 129 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 445.5 189 0 0 {name=l6 lab=vss}
