v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: written by xschem/trim_dac.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=code1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=code3}
C {ipin.sym} -200 280 0 0 {name=p8 lab=code4}
C {ipin.sym} -200 320 0 0 {name=p9 lab=code5}
C {ipin.sym} -200 360 0 0 {name=p10 lab=iref}
C {iopin.sym} -200 400 0 0 {name=p11 lab=ref}
C {opin.sym} -200 440 0 0 {name=p12 lab=iout}
T {Reference diode} 0 0 0 0 0.6 0.6 {}
T {Fixed sink} 0 299 0 0 0.6 0.6 {}
T {Binary sinks and steering switches} 0 598 0 0 0.6 0.6 {}
T {Level shifters and switch drivers} 0 1840 0 0 0.6 0.6 {}
T {Output mirror} 0 3082 0 0 0.6 0.6 {}
T {I_ref at the sink
density, 33 unit fingers} 100 60 0 0 0.25 0.25 {}
T {always on, same drop
as a steering switch} 100 359 0 0 0.25 0.25 {}
T {fixed 51.19 LSB for 0.65 I_nom} 380 376 0 0 0.25 0.25 {}
T {R_unit/51.19 as 8 in parallel} 725 376 0 0 0.25 0.25 {}
T {steering pair, scaled by 1} 100 658 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 419 658 0 0 0.25 0.25 {}
T {1 LSB at the diode density} 809.5 658 0 0 0.25 0.25 {}
T {R_unit/1: 8 x R_unit/8 in series} 1128.5 658 0 0 0.25 0.25 {}
T {steering pair, scaled by 2} 100 850 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 419 850 0 0 0.25 0.25 {}
T {2 LSB at the diode density} 809.5 850 0 0 0.25 0.25 {}
T {R_unit/2: 4 x R_unit/8 in series} 1128.5 850 0 0 0.25 0.25 {}
T {steering pair, scaled by 4} 100 1042 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 419 1042 0 0 0.25 0.25 {}
T {4 LSB at the diode density} 809.5 1042 0 0 0.25 0.25 {}
T {R_unit/4: 2 x R_unit/8 in series} 1128.5 1042 0 0 0.25 0.25 {}
T {steering pair, scaled by 8} 100 1234 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 419 1234 0 0 0.25 0.25 {}
T {8 LSB at the diode density} 809.5 1234 0 0 0.25 0.25 {}
T {R_unit/8: 1 x R_unit/8 in parallel} 1128.5 1234 0 0 0.25 0.25 {}
T {steering pair, scaled by 16} 100 1426 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 425.5 1426 0 0 0.25 0.25 {}
T {16 LSB at the diode density} 816 1426 0 0 0.25 0.25 {}
T {R_unit/16: 2 x R_unit/8 in parallel} 1141.5 1426 0 0 0.25 0.25 {}
T {steering pair, scaled by 32} 100 1618 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 425.5 1618 0 0 0.25 0.25 {}
T {32 LSB at the diode density} 816 1618 0 0 0.25 0.25 {}
T {R_unit/32: 4 x R_unit/8 in parallel} 1141.5 1618 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 1900 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 1900 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 1900 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 1900 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 1900 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 1900 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 1900 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 1900 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 1900 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 1900 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 2092 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 2092 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 2092 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 2092 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 2092 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 2092 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 2092 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 2092 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 2092 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 2092 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 2284 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 2284 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 2284 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 2284 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 2284 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 2284 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 2284 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 2284 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 2284 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 2284 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 2476 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 2476 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 2476 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 2476 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 2476 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 2476 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 2476 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 2476 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 2476 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 2476 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 2668 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 2668 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 2668 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 2668 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 2668 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 2668 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 2668 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 2668 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 2668 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 2668 0 0 0.25 0.25 {}
T {complement at vdd_logic} 100 2860 0 0 0.25 0.25 {}
T {complement at vdd_logic} 399.5 2860 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 699 2860 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1005 2860 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1311 2860 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1610.5 2860 0 0 0.25 0.25 {}
T {make-before-break driver} 1910 2860 0 0 0.25 0.25 {}
T {make-before-break driver} 2216 2860 0 0 0.25 0.25 {}
T {make-before-break driver} 2522 2860 0 0 0.25 0.25 {}
T {make-before-break driver} 2828 2860 0 0 0.25 0.25 {}
T {sink sum, Vsg near 1.1 V at 0.4 mA} 100 3142 0 0 0.25 0.25 {}
T {1:2 to the replica} 471 3142 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 159 0 0 {name=MREF model=sg13_hv_nmos w=4.028u l=2u ng=1 m=33 spiceprefix=X ad=1.369p pd=8.735u as=1.369p ps=8.735u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 129 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 100 159 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 140 189 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 140 159 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 458 0 0 {name=MFIXON model=sg13_hv_nmos w=1u l=0.45u ng=1 m=51 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 428 0 0 {name=l5 lab=sum}
C {lab_pin.sym} 100 458 0 0 {name=l6 lab=vcc}
C {lab_pin.sym} 140 488 0 0 {name=l7 lab=fix_drain}
C {lab_pin.sym} 140 458 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 458 0 0 {name=MFIX model=sg13_hv_nmos w=4u l=2u ng=1 m=51 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 428 0 0 {name=l9 lab=fix_drain}
C {lab_pin.sym} 380 458 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 488 0 0 {name=l11 lab=fix_source}
C {lab_pin.sym} 420 458 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 745 458 0 0 {name=RFIX model=rppd w=1u l=40.15u b=0 m=8 body=vss spiceprefix=X}
C {lab_pin.sym} 745 428 0 0 {name=l13 lab=fix_source}
C {lab_pin.sym} 745 488 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 740 0 0 {name=MSTEER0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 710 0 0 {name=l15 lab=sum}
C {lab_pin.sym} 100 740 0 0 {name=l16 lab=steer0}
C {lab_pin.sym} 140 770 0 0 {name=l17 lab=drain0}
C {lab_pin.sym} 140 740 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 439 740 0 0 {name=MDUMP0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 459 710 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 419 740 0 0 {name=l20 lab=dump0}
C {lab_pin.sym} 459 770 0 0 {name=l21 lab=drain0}
C {lab_pin.sym} 459 740 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 829.5 740 0 0 {name=MSINK0 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 849.5 710 0 0 {name=l23 lab=drain0}
C {lab_pin.sym} 809.5 740 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 849.5 770 0 0 {name=l25 lab=source0}
C {lab_pin.sym} 849.5 740 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1148.5 740 0 0 {name=RDEG0_0 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1148.5 710 0 0 {name=l27 lab=source0}
C {lab_pin.sym} 1148.5 770 0 0 {name=l28 lab=deg0_1}
C {sg13g2_pr/rppd.sym} 1506.5 740 0 0 {name=RDEG0_1 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1506.5 710 0 0 {name=l29 lab=deg0_1}
C {lab_pin.sym} 1506.5 770 0 0 {name=l30 lab=deg0_2}
C {sg13g2_pr/rppd.sym} 1786.5 740 0 0 {name=RDEG0_2 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1786.5 710 0 0 {name=l31 lab=deg0_2}
C {lab_pin.sym} 1786.5 770 0 0 {name=l32 lab=deg0_3}
C {sg13g2_pr/rppd.sym} 2066.5 740 0 0 {name=RDEG0_3 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2066.5 710 0 0 {name=l33 lab=deg0_3}
C {lab_pin.sym} 2066.5 770 0 0 {name=l34 lab=deg0_4}
C {sg13g2_pr/rppd.sym} 2346.5 740 0 0 {name=RDEG0_4 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2346.5 710 0 0 {name=l35 lab=deg0_4}
C {lab_pin.sym} 2346.5 770 0 0 {name=l36 lab=deg0_5}
C {sg13g2_pr/rppd.sym} 2626.5 740 0 0 {name=RDEG0_5 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2626.5 710 0 0 {name=l37 lab=deg0_5}
C {lab_pin.sym} 2626.5 770 0 0 {name=l38 lab=deg0_6}
C {sg13g2_pr/rppd.sym} 2906.5 740 0 0 {name=RDEG0_6 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2906.5 710 0 0 {name=l39 lab=deg0_6}
C {lab_pin.sym} 2906.5 770 0 0 {name=l40 lab=deg0_7}
C {sg13g2_pr/rppd.sym} 3186.5 740 0 0 {name=RDEG0_7 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 3186.5 710 0 0 {name=l41 lab=deg0_7}
C {lab_pin.sym} 3186.5 770 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 932 0 0 {name=MSTEER1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=2 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 902 0 0 {name=l43 lab=sum}
C {lab_pin.sym} 100 932 0 0 {name=l44 lab=steer1}
C {lab_pin.sym} 140 962 0 0 {name=l45 lab=drain1}
C {lab_pin.sym} 140 932 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 439 932 0 0 {name=MDUMP1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=2 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 459 902 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 419 932 0 0 {name=l48 lab=dump1}
C {lab_pin.sym} 459 962 0 0 {name=l49 lab=drain1}
C {lab_pin.sym} 459 932 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 829.5 932 0 0 {name=MSINK1 model=sg13_hv_nmos w=4u l=2u ng=1 m=2 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 849.5 902 0 0 {name=l51 lab=drain1}
C {lab_pin.sym} 809.5 932 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 849.5 962 0 0 {name=l53 lab=source1}
C {lab_pin.sym} 849.5 932 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1148.5 932 0 0 {name=RDEG1_0 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1148.5 902 0 0 {name=l55 lab=source1}
C {lab_pin.sym} 1148.5 962 0 0 {name=l56 lab=deg1_1}
C {sg13g2_pr/rppd.sym} 1506.5 932 0 0 {name=RDEG1_1 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1506.5 902 0 0 {name=l57 lab=deg1_1}
C {lab_pin.sym} 1506.5 962 0 0 {name=l58 lab=deg1_2}
C {sg13g2_pr/rppd.sym} 1786.5 932 0 0 {name=RDEG1_2 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1786.5 902 0 0 {name=l59 lab=deg1_2}
C {lab_pin.sym} 1786.5 962 0 0 {name=l60 lab=deg1_3}
C {sg13g2_pr/rppd.sym} 2066.5 932 0 0 {name=RDEG1_3 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2066.5 902 0 0 {name=l61 lab=deg1_3}
C {lab_pin.sym} 2066.5 962 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1124 0 0 {name=MSTEER2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=4 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1094 0 0 {name=l63 lab=sum}
C {lab_pin.sym} 100 1124 0 0 {name=l64 lab=steer2}
C {lab_pin.sym} 140 1154 0 0 {name=l65 lab=drain2}
C {lab_pin.sym} 140 1124 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 439 1124 0 0 {name=MDUMP2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=4 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 459 1094 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 419 1124 0 0 {name=l68 lab=dump2}
C {lab_pin.sym} 459 1154 0 0 {name=l69 lab=drain2}
C {lab_pin.sym} 459 1124 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 829.5 1124 0 0 {name=MSINK2 model=sg13_hv_nmos w=4u l=2u ng=1 m=4 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 849.5 1094 0 0 {name=l71 lab=drain2}
C {lab_pin.sym} 809.5 1124 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 849.5 1154 0 0 {name=l73 lab=source2}
C {lab_pin.sym} 849.5 1124 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1148.5 1124 0 0 {name=RDEG2_0 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1148.5 1094 0 0 {name=l75 lab=source2}
C {lab_pin.sym} 1148.5 1154 0 0 {name=l76 lab=deg2_1}
C {sg13g2_pr/rppd.sym} 1506.5 1124 0 0 {name=RDEG2_1 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1506.5 1094 0 0 {name=l77 lab=deg2_1}
C {lab_pin.sym} 1506.5 1154 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1316 0 0 {name=MSTEER3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=8 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1286 0 0 {name=l79 lab=sum}
C {lab_pin.sym} 100 1316 0 0 {name=l80 lab=steer3}
C {lab_pin.sym} 140 1346 0 0 {name=l81 lab=drain3}
C {lab_pin.sym} 140 1316 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 439 1316 0 0 {name=MDUMP3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=8 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 459 1286 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 419 1316 0 0 {name=l84 lab=dump3}
C {lab_pin.sym} 459 1346 0 0 {name=l85 lab=drain3}
C {lab_pin.sym} 459 1316 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 829.5 1316 0 0 {name=MSINK3 model=sg13_hv_nmos w=4u l=2u ng=1 m=8 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 849.5 1286 0 0 {name=l87 lab=drain3}
C {lab_pin.sym} 809.5 1316 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 849.5 1346 0 0 {name=l89 lab=source3}
C {lab_pin.sym} 849.5 1316 0 1 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 1148.5 1316 0 0 {name=RDEG3 model=rppd w=1u l=32.06u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1148.5 1286 0 0 {name=l91 lab=source3}
C {lab_pin.sym} 1148.5 1346 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1508 0 0 {name=MSTEER4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=16 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1478 0 0 {name=l93 lab=sum}
C {lab_pin.sym} 100 1508 0 0 {name=l94 lab=steer4}
C {lab_pin.sym} 140 1538 0 0 {name=l95 lab=drain4}
C {lab_pin.sym} 140 1508 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 445.5 1508 0 0 {name=MDUMP4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=16 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 465.5 1478 0 0 {name=l97 lab=vcc}
C {lab_pin.sym} 425.5 1508 0 0 {name=l98 lab=dump4}
C {lab_pin.sym} 465.5 1538 0 0 {name=l99 lab=drain4}
C {lab_pin.sym} 465.5 1508 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 836 1508 0 0 {name=MSINK4 model=sg13_hv_nmos w=4u l=2u ng=1 m=16 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 856 1478 0 0 {name=l101 lab=drain4}
C {lab_pin.sym} 816 1508 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 856 1538 0 0 {name=l103 lab=source4}
C {lab_pin.sym} 856 1508 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 1161.5 1508 0 0 {name=RDEG4 model=rppd w=1u l=32.06u b=0 m=2 body=vss spiceprefix=X}
C {lab_pin.sym} 1161.5 1478 0 0 {name=l105 lab=source4}
C {lab_pin.sym} 1161.5 1538 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1700 0 0 {name=MSTEER5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=32 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1670 0 0 {name=l107 lab=sum}
C {lab_pin.sym} 100 1700 0 0 {name=l108 lab=steer5}
C {lab_pin.sym} 140 1730 0 0 {name=l109 lab=drain5}
C {lab_pin.sym} 140 1700 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 445.5 1700 0 0 {name=MDUMP5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=32 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 465.5 1670 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 425.5 1700 0 0 {name=l112 lab=dump5}
C {lab_pin.sym} 465.5 1730 0 0 {name=l113 lab=drain5}
C {lab_pin.sym} 465.5 1700 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 836 1700 0 0 {name=MSINK5 model=sg13_hv_nmos w=4u l=2u ng=1 m=32 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 856 1670 0 0 {name=l115 lab=drain5}
C {lab_pin.sym} 816 1700 0 0 {name=l116 lab=iref}
C {lab_pin.sym} 856 1730 0 0 {name=l117 lab=source5}
C {lab_pin.sym} 856 1700 0 1 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1161.5 1700 0 0 {name=RDEG5 model=rppd w=1u l=32.06u b=0 m=4 body=vss spiceprefix=X}
C {lab_pin.sym} 1161.5 1670 0 0 {name=l119 lab=source5}
C {lab_pin.sym} 1161.5 1730 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1982 0 0 {name=MINVP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2012 0 0 {name=l121 lab=code_bar0}
C {lab_pin.sym} 100 1982 0 0 {name=l122 lab=code0}
C {lab_pin.sym} 140 1952 0 0 {name=l123 lab=vdd_logic}
C {lab_pin.sym} 140 1982 0 1 {name=l124 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 1982 0 0 {name=MINVN0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 1952 0 0 {name=l125 lab=code_bar0}
C {lab_pin.sym} 399.5 1982 0 0 {name=l126 lab=code0}
C {lab_pin.sym} 439.5 2012 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 439.5 1982 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 1982 0 0 {name=MPULL0 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 1952 0 0 {name=l129 lab=shift_bar0}
C {lab_pin.sym} 699 1982 0 0 {name=l130 lab=code0}
C {lab_pin.sym} 739 2012 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 739 1982 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 1982 0 0 {name=MPULLBAR0 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 1952 0 0 {name=l133 lab=shift0}
C {lab_pin.sym} 1005 1982 0 0 {name=l134 lab=code_bar0}
C {lab_pin.sym} 1045 2012 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1045 1982 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 1982 0 0 {name=MHOLD0 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2012 0 0 {name=l137 lab=shift_bar0}
C {lab_pin.sym} 1311 1982 0 0 {name=l138 lab=shift0}
C {lab_pin.sym} 1351 1952 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 1351 1982 0 1 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 1982 0 0 {name=MHOLDBAR0 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2012 0 0 {name=l141 lab=shift0}
C {lab_pin.sym} 1610.5 1982 0 0 {name=l142 lab=shift_bar0}
C {lab_pin.sym} 1650.5 1952 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 1650.5 1982 0 1 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 1982 0 0 {name=MSTEERP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2012 0 0 {name=l145 lab=steer0}
C {lab_pin.sym} 1910 1982 0 0 {name=l146 lab=shift_bar0}
C {lab_pin.sym} 1950 1952 0 0 {name=l147 lab=vcc}
C {lab_pin.sym} 1950 1982 0 1 {name=l148 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 1982 0 0 {name=MSTEERN0 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 1952 0 0 {name=l149 lab=steer0}
C {lab_pin.sym} 2216 1982 0 0 {name=l150 lab=shift_bar0}
C {lab_pin.sym} 2256 2012 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2256 1982 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 1982 0 0 {name=MDUMPP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2012 0 0 {name=l153 lab=dump0}
C {lab_pin.sym} 2522 1982 0 0 {name=l154 lab=shift0}
C {lab_pin.sym} 2562 1952 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 2562 1982 0 1 {name=l156 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 1982 0 0 {name=MDUMPN0 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 1952 0 0 {name=l157 lab=dump0}
C {lab_pin.sym} 2828 1982 0 0 {name=l158 lab=shift0}
C {lab_pin.sym} 2868 2012 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2868 1982 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2174 0 0 {name=MINVP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2204 0 0 {name=l161 lab=code_bar1}
C {lab_pin.sym} 100 2174 0 0 {name=l162 lab=code1}
C {lab_pin.sym} 140 2144 0 0 {name=l163 lab=vdd_logic}
C {lab_pin.sym} 140 2174 0 1 {name=l164 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 2174 0 0 {name=MINVN1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 2144 0 0 {name=l165 lab=code_bar1}
C {lab_pin.sym} 399.5 2174 0 0 {name=l166 lab=code1}
C {lab_pin.sym} 439.5 2204 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 439.5 2174 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 2174 0 0 {name=MPULL1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 2144 0 0 {name=l169 lab=shift_bar1}
C {lab_pin.sym} 699 2174 0 0 {name=l170 lab=code1}
C {lab_pin.sym} 739 2204 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 739 2174 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 2174 0 0 {name=MPULLBAR1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 2144 0 0 {name=l173 lab=shift1}
C {lab_pin.sym} 1005 2174 0 0 {name=l174 lab=code_bar1}
C {lab_pin.sym} 1045 2204 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1045 2174 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 2174 0 0 {name=MHOLD1 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2204 0 0 {name=l177 lab=shift_bar1}
C {lab_pin.sym} 1311 2174 0 0 {name=l178 lab=shift1}
C {lab_pin.sym} 1351 2144 0 0 {name=l179 lab=vcc}
C {lab_pin.sym} 1351 2174 0 1 {name=l180 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 2174 0 0 {name=MHOLDBAR1 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2204 0 0 {name=l181 lab=shift1}
C {lab_pin.sym} 1610.5 2174 0 0 {name=l182 lab=shift_bar1}
C {lab_pin.sym} 1650.5 2144 0 0 {name=l183 lab=vcc}
C {lab_pin.sym} 1650.5 2174 0 1 {name=l184 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 2174 0 0 {name=MSTEERP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2204 0 0 {name=l185 lab=steer1}
C {lab_pin.sym} 1910 2174 0 0 {name=l186 lab=shift_bar1}
C {lab_pin.sym} 1950 2144 0 0 {name=l187 lab=vcc}
C {lab_pin.sym} 1950 2174 0 1 {name=l188 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 2174 0 0 {name=MSTEERN1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 2144 0 0 {name=l189 lab=steer1}
C {lab_pin.sym} 2216 2174 0 0 {name=l190 lab=shift_bar1}
C {lab_pin.sym} 2256 2204 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2256 2174 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 2174 0 0 {name=MDUMPP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2204 0 0 {name=l193 lab=dump1}
C {lab_pin.sym} 2522 2174 0 0 {name=l194 lab=shift1}
C {lab_pin.sym} 2562 2144 0 0 {name=l195 lab=vcc}
C {lab_pin.sym} 2562 2174 0 1 {name=l196 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 2174 0 0 {name=MDUMPN1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 2144 0 0 {name=l197 lab=dump1}
C {lab_pin.sym} 2828 2174 0 0 {name=l198 lab=shift1}
C {lab_pin.sym} 2868 2204 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2868 2174 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2366 0 0 {name=MINVP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2396 0 0 {name=l201 lab=code_bar2}
C {lab_pin.sym} 100 2366 0 0 {name=l202 lab=code2}
C {lab_pin.sym} 140 2336 0 0 {name=l203 lab=vdd_logic}
C {lab_pin.sym} 140 2366 0 1 {name=l204 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 2366 0 0 {name=MINVN2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 2336 0 0 {name=l205 lab=code_bar2}
C {lab_pin.sym} 399.5 2366 0 0 {name=l206 lab=code2}
C {lab_pin.sym} 439.5 2396 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 439.5 2366 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 2366 0 0 {name=MPULL2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 2336 0 0 {name=l209 lab=shift_bar2}
C {lab_pin.sym} 699 2366 0 0 {name=l210 lab=code2}
C {lab_pin.sym} 739 2396 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 739 2366 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 2366 0 0 {name=MPULLBAR2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 2336 0 0 {name=l213 lab=shift2}
C {lab_pin.sym} 1005 2366 0 0 {name=l214 lab=code_bar2}
C {lab_pin.sym} 1045 2396 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1045 2366 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 2366 0 0 {name=MHOLD2 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2396 0 0 {name=l217 lab=shift_bar2}
C {lab_pin.sym} 1311 2366 0 0 {name=l218 lab=shift2}
C {lab_pin.sym} 1351 2336 0 0 {name=l219 lab=vcc}
C {lab_pin.sym} 1351 2366 0 1 {name=l220 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 2366 0 0 {name=MHOLDBAR2 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2396 0 0 {name=l221 lab=shift2}
C {lab_pin.sym} 1610.5 2366 0 0 {name=l222 lab=shift_bar2}
C {lab_pin.sym} 1650.5 2336 0 0 {name=l223 lab=vcc}
C {lab_pin.sym} 1650.5 2366 0 1 {name=l224 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 2366 0 0 {name=MSTEERP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2396 0 0 {name=l225 lab=steer2}
C {lab_pin.sym} 1910 2366 0 0 {name=l226 lab=shift_bar2}
C {lab_pin.sym} 1950 2336 0 0 {name=l227 lab=vcc}
C {lab_pin.sym} 1950 2366 0 1 {name=l228 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 2366 0 0 {name=MSTEERN2 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 2336 0 0 {name=l229 lab=steer2}
C {lab_pin.sym} 2216 2366 0 0 {name=l230 lab=shift_bar2}
C {lab_pin.sym} 2256 2396 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2256 2366 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 2366 0 0 {name=MDUMPP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2396 0 0 {name=l233 lab=dump2}
C {lab_pin.sym} 2522 2366 0 0 {name=l234 lab=shift2}
C {lab_pin.sym} 2562 2336 0 0 {name=l235 lab=vcc}
C {lab_pin.sym} 2562 2366 0 1 {name=l236 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 2366 0 0 {name=MDUMPN2 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 2336 0 0 {name=l237 lab=dump2}
C {lab_pin.sym} 2828 2366 0 0 {name=l238 lab=shift2}
C {lab_pin.sym} 2868 2396 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2868 2366 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2558 0 0 {name=MINVP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2588 0 0 {name=l241 lab=code_bar3}
C {lab_pin.sym} 100 2558 0 0 {name=l242 lab=code3}
C {lab_pin.sym} 140 2528 0 0 {name=l243 lab=vdd_logic}
C {lab_pin.sym} 140 2558 0 1 {name=l244 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 2558 0 0 {name=MINVN3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 2528 0 0 {name=l245 lab=code_bar3}
C {lab_pin.sym} 399.5 2558 0 0 {name=l246 lab=code3}
C {lab_pin.sym} 439.5 2588 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 439.5 2558 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 2558 0 0 {name=MPULL3 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 2528 0 0 {name=l249 lab=shift_bar3}
C {lab_pin.sym} 699 2558 0 0 {name=l250 lab=code3}
C {lab_pin.sym} 739 2588 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 739 2558 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 2558 0 0 {name=MPULLBAR3 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 2528 0 0 {name=l253 lab=shift3}
C {lab_pin.sym} 1005 2558 0 0 {name=l254 lab=code_bar3}
C {lab_pin.sym} 1045 2588 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1045 2558 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 2558 0 0 {name=MHOLD3 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2588 0 0 {name=l257 lab=shift_bar3}
C {lab_pin.sym} 1311 2558 0 0 {name=l258 lab=shift3}
C {lab_pin.sym} 1351 2528 0 0 {name=l259 lab=vcc}
C {lab_pin.sym} 1351 2558 0 1 {name=l260 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 2558 0 0 {name=MHOLDBAR3 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2588 0 0 {name=l261 lab=shift3}
C {lab_pin.sym} 1610.5 2558 0 0 {name=l262 lab=shift_bar3}
C {lab_pin.sym} 1650.5 2528 0 0 {name=l263 lab=vcc}
C {lab_pin.sym} 1650.5 2558 0 1 {name=l264 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 2558 0 0 {name=MSTEERP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2588 0 0 {name=l265 lab=steer3}
C {lab_pin.sym} 1910 2558 0 0 {name=l266 lab=shift_bar3}
C {lab_pin.sym} 1950 2528 0 0 {name=l267 lab=vcc}
C {lab_pin.sym} 1950 2558 0 1 {name=l268 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 2558 0 0 {name=MSTEERN3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 2528 0 0 {name=l269 lab=steer3}
C {lab_pin.sym} 2216 2558 0 0 {name=l270 lab=shift_bar3}
C {lab_pin.sym} 2256 2588 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2256 2558 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 2558 0 0 {name=MDUMPP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2588 0 0 {name=l273 lab=dump3}
C {lab_pin.sym} 2522 2558 0 0 {name=l274 lab=shift3}
C {lab_pin.sym} 2562 2528 0 0 {name=l275 lab=vcc}
C {lab_pin.sym} 2562 2558 0 1 {name=l276 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 2558 0 0 {name=MDUMPN3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 2528 0 0 {name=l277 lab=dump3}
C {lab_pin.sym} 2828 2558 0 0 {name=l278 lab=shift3}
C {lab_pin.sym} 2868 2588 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2868 2558 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2750 0 0 {name=MINVP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2780 0 0 {name=l281 lab=code_bar4}
C {lab_pin.sym} 100 2750 0 0 {name=l282 lab=code4}
C {lab_pin.sym} 140 2720 0 0 {name=l283 lab=vdd_logic}
C {lab_pin.sym} 140 2750 0 1 {name=l284 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 2750 0 0 {name=MINVN4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 2720 0 0 {name=l285 lab=code_bar4}
C {lab_pin.sym} 399.5 2750 0 0 {name=l286 lab=code4}
C {lab_pin.sym} 439.5 2780 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 439.5 2750 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 2750 0 0 {name=MPULL4 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 2720 0 0 {name=l289 lab=shift_bar4}
C {lab_pin.sym} 699 2750 0 0 {name=l290 lab=code4}
C {lab_pin.sym} 739 2780 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 739 2750 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 2750 0 0 {name=MPULLBAR4 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 2720 0 0 {name=l293 lab=shift4}
C {lab_pin.sym} 1005 2750 0 0 {name=l294 lab=code_bar4}
C {lab_pin.sym} 1045 2780 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1045 2750 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 2750 0 0 {name=MHOLD4 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2780 0 0 {name=l297 lab=shift_bar4}
C {lab_pin.sym} 1311 2750 0 0 {name=l298 lab=shift4}
C {lab_pin.sym} 1351 2720 0 0 {name=l299 lab=vcc}
C {lab_pin.sym} 1351 2750 0 1 {name=l300 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 2750 0 0 {name=MHOLDBAR4 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2780 0 0 {name=l301 lab=shift4}
C {lab_pin.sym} 1610.5 2750 0 0 {name=l302 lab=shift_bar4}
C {lab_pin.sym} 1650.5 2720 0 0 {name=l303 lab=vcc}
C {lab_pin.sym} 1650.5 2750 0 1 {name=l304 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 2750 0 0 {name=MSTEERP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2780 0 0 {name=l305 lab=steer4}
C {lab_pin.sym} 1910 2750 0 0 {name=l306 lab=shift_bar4}
C {lab_pin.sym} 1950 2720 0 0 {name=l307 lab=vcc}
C {lab_pin.sym} 1950 2750 0 1 {name=l308 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 2750 0 0 {name=MSTEERN4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 2720 0 0 {name=l309 lab=steer4}
C {lab_pin.sym} 2216 2750 0 0 {name=l310 lab=shift_bar4}
C {lab_pin.sym} 2256 2780 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2256 2750 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 2750 0 0 {name=MDUMPP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2780 0 0 {name=l313 lab=dump4}
C {lab_pin.sym} 2522 2750 0 0 {name=l314 lab=shift4}
C {lab_pin.sym} 2562 2720 0 0 {name=l315 lab=vcc}
C {lab_pin.sym} 2562 2750 0 1 {name=l316 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 2750 0 0 {name=MDUMPN4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 2720 0 0 {name=l317 lab=dump4}
C {lab_pin.sym} 2828 2750 0 0 {name=l318 lab=shift4}
C {lab_pin.sym} 2868 2780 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2868 2750 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2942 0 0 {name=MINVP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2972 0 0 {name=l321 lab=code_bar5}
C {lab_pin.sym} 100 2942 0 0 {name=l322 lab=code5}
C {lab_pin.sym} 140 2912 0 0 {name=l323 lab=vdd_logic}
C {lab_pin.sym} 140 2942 0 1 {name=l324 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 419.5 2942 0 0 {name=MINVN5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 439.5 2912 0 0 {name=l325 lab=code_bar5}
C {lab_pin.sym} 399.5 2942 0 0 {name=l326 lab=code5}
C {lab_pin.sym} 439.5 2972 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 439.5 2942 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 719 2942 0 0 {name=MPULL5 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 739 2912 0 0 {name=l329 lab=shift_bar5}
C {lab_pin.sym} 699 2942 0 0 {name=l330 lab=code5}
C {lab_pin.sym} 739 2972 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 739 2942 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1025 2942 0 0 {name=MPULLBAR5 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1045 2912 0 0 {name=l333 lab=shift5}
C {lab_pin.sym} 1005 2942 0 0 {name=l334 lab=code_bar5}
C {lab_pin.sym} 1045 2972 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1045 2942 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1331 2942 0 0 {name=MHOLD5 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1351 2972 0 0 {name=l337 lab=shift_bar5}
C {lab_pin.sym} 1311 2942 0 0 {name=l338 lab=shift5}
C {lab_pin.sym} 1351 2912 0 0 {name=l339 lab=vcc}
C {lab_pin.sym} 1351 2942 0 1 {name=l340 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630.5 2942 0 0 {name=MHOLDBAR5 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1650.5 2972 0 0 {name=l341 lab=shift5}
C {lab_pin.sym} 1610.5 2942 0 0 {name=l342 lab=shift_bar5}
C {lab_pin.sym} 1650.5 2912 0 0 {name=l343 lab=vcc}
C {lab_pin.sym} 1650.5 2942 0 1 {name=l344 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 2942 0 0 {name=MSTEERP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1950 2972 0 0 {name=l345 lab=steer5}
C {lab_pin.sym} 1910 2942 0 0 {name=l346 lab=shift_bar5}
C {lab_pin.sym} 1950 2912 0 0 {name=l347 lab=vcc}
C {lab_pin.sym} 1950 2942 0 1 {name=l348 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2236 2942 0 0 {name=MSTEERN5 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2256 2912 0 0 {name=l349 lab=steer5}
C {lab_pin.sym} 2216 2942 0 0 {name=l350 lab=shift_bar5}
C {lab_pin.sym} 2256 2972 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2256 2942 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2542 2942 0 0 {name=MDUMPP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2562 2972 0 0 {name=l353 lab=dump5}
C {lab_pin.sym} 2522 2942 0 0 {name=l354 lab=shift5}
C {lab_pin.sym} 2562 2912 0 0 {name=l355 lab=vcc}
C {lab_pin.sym} 2562 2942 0 1 {name=l356 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2848 2942 0 0 {name=MDUMPN5 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2868 2912 0 0 {name=l357 lab=dump5}
C {lab_pin.sym} 2828 2942 0 0 {name=l358 lab=shift5}
C {lab_pin.sym} 2868 2972 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2868 2942 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 3224 0 0 {name=MSUM model=sg13_hv_pmos w=20u l=2u ng=1 m=20 spiceprefix=X ad=6.8p pd=40.68u as=6.8p ps=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 3254 0 0 {name=l361 lab=sum}
C {lab_pin.sym} 100 3224 0 0 {name=l362 lab=sum}
C {lab_pin.sym} 140 3194 0 0 {name=l363 lab=vcc}
C {lab_pin.sym} 140 3224 0 1 {name=l364 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 491 3224 0 0 {name=MOUT model=sg13_hv_pmos w=20u l=2u ng=1 m=40 spiceprefix=X ad=6.8p pd=40.68u as=6.8p ps=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 511 3254 0 0 {name=l365 lab=iout}
C {lab_pin.sym} 471 3224 0 0 {name=l366 lab=sum}
C {lab_pin.sym} 511 3194 0 0 {name=l367 lab=vcc}
C {lab_pin.sym} 511 3224 0 1 {name=l368 lab=vcc}
