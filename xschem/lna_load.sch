v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_load: written by xschem/lna_load.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdd_logic}
C {ipin.sym} -200 80 0 0 {name=p3 lab=band}
C {ipin.sym} -200 120 0 0 {name=p4 lab=in}
C {iopin.sym} -200 160 0 0 {name=p5 lab=feed}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {Supply feed} 0 0 0 0 0.6 0.6 {}
T {Collector tank} 0 299 0 0 0.6 0.6 {}
T {Band switch} 0 598 0 0 0.6 0.6 {}
T {Level shifter} 0 914 0 0 0.6 0.6 {}
T {Output match} 0 1213 0 0 0.6 0.6 {}
T {190 ohm: drops 0.48 V so Q2 peaks under
1.40 V at fast_cold with the drawn pads} 100 60 0 0 0.25 0.25 {}
T {10 pF: Lc's cold end at RF ground} 503.5 77 0 0 0.25 0.25 {}
T {rsil de-Q: S21 near 15.5
dB extracted, K above 1} 100 359 0 0 0.25 0.25 {}
T {131 fF, centres the low band at
the slow corners on the drawn
load with Lc kept at 2.2 nH} 100 658 0 0 0.25 0.25 {}
T {8.5 ohm on keeps CBAND's Q above
20 at 5.2 GHz, 98 fF off still
leaves 5.9 GHz gain as it was} 451.5 658 0 0 0.25 0.25 {}
T {200 kohm, too large to
load the off branch} 809.5 675 0 0 0.25 0.25 {}
T {halves the off drain's bias,
so its swing stays inside the
kit's 1.6 V drain-body limit} 1102.5 658 0 0 0.25 0.25 {}
T {wide, low hole mobility at 1.08 V} 100 991 0 0 0.25 0.25 {}
T {static load only, kept small} 464.5 991 0 0 0.25 0.25 {}
T {4 um overpowers the load at 1.08 V} 796.5 991 0 0 0.25 0.25 {}
T {4 um, also holds the off
gate against the RF swing} 1167.5 974 0 0 0.25 0.25 {}
T {narrow and long so the pull-down wins} 1480 991 0 0 0.25 0.25 {}
T {narrow and long so the pull-down wins} 1870.5 991 0 0 0.25 0.25 {}
T {series match to 50 ohm} 100 1290 0 0 0.25 0.25 {}
T {1.5 kohm: output loss
below the band, mu above 1} 393 1273 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 159 0 0 {name=RFEED model=rppd w=20e-6 l=14.6e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 129 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 120 189 0 0 {name=l2 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 523.5 159 0 0 {name=CFEED model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 523.5 129 0 0 {name=l3 lab=feed}
C {lab_pin.sym} 523.5 189 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rsil.sym} 120 458 0 0 {name=RDEQ model=rsil w=2e-6 l=115e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 428 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 120 488 0 0 {name=l6 lab=in}
C {sg13g2_pr/cap_cmim.sym} 120 774 0 0 {name=CBAND model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 120 744 0 0 {name=l7 lab=in}
C {lab_pin.sym} 120 804 0 0 {name=l8 lab=band_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 471.5 774 0 0 {name=MBAND model=sg13_hv_nmos w=280u l=0.45u ng=56 m=1 spiceprefix=X ad=53.2p pd=301.3u as=54.7p ps=311.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 491.5 744 0 0 {name=l9 lab=band_drain}
C {lab_pin.sym} 451.5 774 0 0 {name=l10 lab=band_gate}
C {lab_pin.sym} 491.5 804 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 491.5 774 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 829.5 774 0 0 {name=RBIAS model=rppd w=0.5e-6 l=31.835e-6 b=11 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 829.5 744 0 0 {name=l13 lab=band_bar}
C {lab_pin.sym} 829.5 804 0 0 {name=l14 lab=band_drain}
C {sg13g2_pr/rppd.sym} 1122.5 774 0 0 {name=RBIASLOW model=rppd w=0.5e-6 l=31.835e-6 b=11 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1122.5 744 0 0 {name=l15 lab=band_drain}
C {lab_pin.sym} 1122.5 804 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1073 0 0 {name=MINVP model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1103 0 0 {name=l17 lab=band_bar}
C {lab_pin.sym} 100 1073 0 0 {name=l18 lab=band}
C {lab_pin.sym} 140 1043 0 0 {name=l19 lab=vdd_logic}
C {lab_pin.sym} 140 1073 0 1 {name=l20 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 484.5 1073 0 0 {name=MINVN model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 504.5 1043 0 0 {name=l21 lab=band_bar}
C {lab_pin.sym} 464.5 1073 0 0 {name=l22 lab=band}
C {lab_pin.sym} 504.5 1103 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 504.5 1073 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 816.5 1073 0 0 {name=MPULL model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 836.5 1043 0 0 {name=l25 lab=shift_bar}
C {lab_pin.sym} 796.5 1073 0 0 {name=l26 lab=band}
C {lab_pin.sym} 836.5 1103 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 836.5 1073 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1187.5 1073 0 0 {name=MPULLBAR model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1207.5 1043 0 0 {name=l29 lab=band_gate}
C {lab_pin.sym} 1167.5 1073 0 0 {name=l30 lab=band_bar}
C {lab_pin.sym} 1207.5 1103 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1207.5 1073 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1073 0 0 {name=MHOLD model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1103 0 0 {name=l33 lab=shift_bar}
C {lab_pin.sym} 1480 1073 0 0 {name=l34 lab=band_gate}
C {lab_pin.sym} 1520 1043 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1520 1073 0 1 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890.5 1073 0 0 {name=MHOLDBAR model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1910.5 1103 0 0 {name=l37 lab=band_gate}
C {lab_pin.sym} 1870.5 1073 0 0 {name=l38 lab=shift_bar}
C {lab_pin.sym} 1910.5 1043 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1910.5 1073 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 120 1372 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1342 0 0 {name=l41 lab=in}
C {lab_pin.sym} 120 1402 0 0 {name=l42 lab=out}
C {sg13g2_pr/rppd.sym} 413 1372 0 0 {name=RSHUNT model=rppd w=2e-6 l=11.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 413 1342 0 0 {name=l43 lab=out}
C {lab_pin.sym} 413 1402 0 0 {name=l44 lab=vss}
