v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: written by xschem/trim_dac.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -200 80 0 0 {name=p3 lab=gnd}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=code1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=code3}
C {ipin.sym} -200 280 0 0 {name=p8 lab=code4}
C {ipin.sym} -200 320 0 0 {name=p9 lab=code5}
C {ipin.sym} -200 360 0 0 {name=p10 lab=iref}
C {iopin.sym} -200 400 0 0 {name=p11 lab=ref}
C {opin.sym} -200 440 0 0 {name=p12 lab=iout}
T {I_ref at the sink density, 33 unit fingers} 260 160 0 0 0.25 0.25 {}
T {always on, same drop as a steering switch} 780 160 0 0 0.25 0.25 {}
T {fixed 51.19 LSB for 0.65 I_nom} 1300 160 0 0 0.25 0.25 {}
T {R_unit/51.19 as 8 in parallel} 1820 160 0 0 0.25 0.25 {}
T {steering pair, scaled by 1} 260 420 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 780 420 0 0 0.25 0.25 {}
T {1 LSB at the diode density} 1300 420 0 0 0.25 0.25 {}
T {R_unit/1: 8 x R_unit/8 in series} 1820 420 0 0 0.25 0.25 {}
T {steering pair, scaled by 2} 1820 940 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 260 1200 0 0 0.25 0.25 {}
T {2 LSB at the diode density} 780 1200 0 0 0.25 0.25 {}
T {R_unit/2: 4 x R_unit/8 in series} 1300 1200 0 0 0.25 0.25 {}
T {steering pair, scaled by 4} 1300 1460 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 1820 1460 0 0 0.25 0.25 {}
T {4 LSB at the diode density} 260 1720 0 0 0.25 0.25 {}
T {R_unit/4: 2 x R_unit/8 in series} 780 1720 0 0 0.25 0.25 {}
T {steering pair, scaled by 8} 1820 1720 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 260 1980 0 0 0.25 0.25 {}
T {8 LSB at the diode density} 780 1980 0 0 0.25 0.25 {}
T {R_unit/8: 1 x R_unit/8 in parallel} 1300 1980 0 0 0.25 0.25 {}
T {steering pair, scaled by 16} 1820 1980 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 260 2240 0 0 0.25 0.25 {}
T {16 LSB at the diode density} 780 2240 0 0 0.25 0.25 {}
T {R_unit/16: 2 x R_unit/8 in parallel} 1300 2240 0 0 0.25 0.25 {}
T {steering pair, scaled by 32} 1820 2240 0 0 0.25 0.25 {}
T {dump side, equal to the steering side} 260 2500 0 0 0.25 0.25 {}
T {32 LSB at the diode density} 780 2500 0 0 0.25 0.25 {}
T {R_unit/32: 4 x R_unit/8 in parallel} 1300 2500 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1820 2500 0 0 0.25 0.25 {}
T {complement at vdd_logic} 260 2760 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 780 2760 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1300 2760 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1820 2760 0 0 0.25 0.25 {}
T {weak cross-coupled load} 260 3020 0 0 0.25 0.25 {}
T {make-before-break driver} 780 3020 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 3020 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 3020 0 0 0.25 0.25 {}
T {make-before-break driver} 260 3280 0 0 0.25 0.25 {}
T {complement at vdd_logic} 780 3280 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1300 3280 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1820 3280 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 260 3540 0 0 0.25 0.25 {}
T {weak cross-coupled load} 780 3540 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1300 3540 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 3540 0 0 0.25 0.25 {}
T {make-before-break driver} 260 3800 0 0 0.25 0.25 {}
T {make-before-break driver} 780 3800 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 3800 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1820 3800 0 0 0.25 0.25 {}
T {complement at vdd_logic} 260 4060 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 780 4060 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1300 4060 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1820 4060 0 0 0.25 0.25 {}
T {weak cross-coupled load} 260 4320 0 0 0.25 0.25 {}
T {make-before-break driver} 780 4320 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 4320 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 4320 0 0 0.25 0.25 {}
T {make-before-break driver} 260 4580 0 0 0.25 0.25 {}
T {complement at vdd_logic} 780 4580 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1300 4580 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1820 4580 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 260 4840 0 0 0.25 0.25 {}
T {weak cross-coupled load} 780 4840 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1300 4840 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 4840 0 0 0.25 0.25 {}
T {make-before-break driver} 260 5100 0 0 0.25 0.25 {}
T {make-before-break driver} 780 5100 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 5100 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1820 5100 0 0 0.25 0.25 {}
T {complement at vdd_logic} 260 5360 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 780 5360 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1300 5360 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1820 5360 0 0 0.25 0.25 {}
T {weak cross-coupled load} 260 5620 0 0 0.25 0.25 {}
T {make-before-break driver} 780 5620 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 5620 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 5620 0 0 0.25 0.25 {}
T {make-before-break driver} 260 5880 0 0 0.25 0.25 {}
T {complement at vdd_logic} 780 5880 0 0 0.25 0.25 {}
T {complement at vdd_logic} 1300 5880 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 1820 5880 0 0 0.25 0.25 {}
T {pull-down wins at 1.08 V} 260 6140 0 0 0.25 0.25 {}
T {weak cross-coupled load} 780 6140 0 0 0.25 0.25 {}
T {weak cross-coupled load} 1300 6140 0 0 0.25 0.25 {}
T {make-before-break driver} 1820 6140 0 0 0.25 0.25 {}
T {make-before-break driver} 260 6400 0 0 0.25 0.25 {}
T {make-before-break driver} 780 6400 0 0 0.25 0.25 {}
T {make-before-break driver} 1300 6400 0 0 0.25 0.25 {}
T {sink sum, Vsg near 1.1 V at 0.4 mA} 1820 6400 0 0 0.25 0.25 {}
T {1:2 to the replica} 260 6660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MREF model=sg13_hv_nmos w=4.028u l=2u ng=1 m=33 spiceprefix=X ad=1.369p pd=8.735u as=1.369p ps=8.735u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MFIXON model=sg13_hv_nmos w=1u l=0.45u ng=1 m=51 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 170 0 0 {name=l5 lab=sum}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=vcc}
C {lab_pin.sym} 740 230 0 0 {name=l7 lab=fix_drain}
C {lab_pin.sym} 740 200 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 200 0 0 {name=MFIX model=sg13_hv_nmos w=4u l=2u ng=1 m=51 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 170 0 0 {name=l9 lab=fix_drain}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1260 230 0 0 {name=l11 lab=fix_source}
C {lab_pin.sym} 1260 200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=RFIX model=rppd w=1u l=40.15u b=0 m=8 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l13 lab=fix_source}
C {lab_pin.sym} 1760 230 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=MSTEER0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 430 0 0 {name=l15 lab=sum}
C {lab_pin.sym} 180 460 0 0 {name=l16 lab=steer0}
C {lab_pin.sym} 220 490 0 0 {name=l17 lab=drain0}
C {lab_pin.sym} 220 460 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 460 0 0 {name=MDUMP0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 430 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 700 460 0 0 {name=l20 lab=dump0}
C {lab_pin.sym} 740 490 0 0 {name=l21 lab=drain0}
C {lab_pin.sym} 740 460 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 460 0 0 {name=MSINK0 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 430 0 0 {name=l23 lab=drain0}
C {lab_pin.sym} 1220 460 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 1260 490 0 0 {name=l25 lab=source0}
C {lab_pin.sym} 1260 460 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 460 0 0 {name=RDEG0_0 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l27 lab=source0}
C {lab_pin.sym} 1760 490 0 0 {name=l28 lab=deg0_1}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=RDEG0_1 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l29 lab=deg0_1}
C {lab_pin.sym} 200 750 0 0 {name=l30 lab=deg0_2}
C {sg13g2_pr/rppd.sym} 720 720 0 0 {name=RDEG0_2 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l31 lab=deg0_2}
C {lab_pin.sym} 720 750 0 0 {name=l32 lab=deg0_3}
C {sg13g2_pr/rppd.sym} 1240 720 0 0 {name=RDEG0_3 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 690 0 0 {name=l33 lab=deg0_3}
C {lab_pin.sym} 1240 750 0 0 {name=l34 lab=deg0_4}
C {sg13g2_pr/rppd.sym} 1760 720 0 0 {name=RDEG0_4 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l35 lab=deg0_4}
C {lab_pin.sym} 1760 750 0 0 {name=l36 lab=deg0_5}
C {sg13g2_pr/rppd.sym} 200 980 0 0 {name=RDEG0_5 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l37 lab=deg0_5}
C {lab_pin.sym} 200 1010 0 0 {name=l38 lab=deg0_6}
C {sg13g2_pr/rppd.sym} 720 980 0 0 {name=RDEG0_6 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l39 lab=deg0_6}
C {lab_pin.sym} 720 1010 0 0 {name=l40 lab=deg0_7}
C {sg13g2_pr/rppd.sym} 1240 980 0 0 {name=RDEG0_7 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 950 0 0 {name=l41 lab=deg0_7}
C {lab_pin.sym} 1240 1010 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 980 0 0 {name=MSTEER1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=2 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 950 0 0 {name=l43 lab=sum}
C {lab_pin.sym} 1740 980 0 0 {name=l44 lab=steer1}
C {lab_pin.sym} 1780 1010 0 0 {name=l45 lab=drain1}
C {lab_pin.sym} 1780 980 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1240 0 0 {name=MDUMP1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=2 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1210 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 180 1240 0 0 {name=l48 lab=dump1}
C {lab_pin.sym} 220 1270 0 0 {name=l49 lab=drain1}
C {lab_pin.sym} 220 1240 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1240 0 0 {name=MSINK1 model=sg13_hv_nmos w=4u l=2u ng=1 m=2 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1210 0 0 {name=l51 lab=drain1}
C {lab_pin.sym} 700 1240 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 740 1270 0 0 {name=l53 lab=source1}
C {lab_pin.sym} 740 1240 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 1240 0 0 {name=RDEG1_0 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 0 {name=l55 lab=source1}
C {lab_pin.sym} 1240 1270 0 0 {name=l56 lab=deg1_1}
C {sg13g2_pr/rppd.sym} 1760 1240 0 0 {name=RDEG1_1 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 1210 0 0 {name=l57 lab=deg1_1}
C {lab_pin.sym} 1760 1270 0 0 {name=l58 lab=deg1_2}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RDEG1_2 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l59 lab=deg1_2}
C {lab_pin.sym} 200 1530 0 0 {name=l60 lab=deg1_3}
C {sg13g2_pr/rppd.sym} 720 1500 0 0 {name=RDEG1_3 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l61 lab=deg1_3}
C {lab_pin.sym} 720 1530 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1500 0 0 {name=MSTEER2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=4 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 1470 0 0 {name=l63 lab=sum}
C {lab_pin.sym} 1220 1500 0 0 {name=l64 lab=steer2}
C {lab_pin.sym} 1260 1530 0 0 {name=l65 lab=drain2}
C {lab_pin.sym} 1260 1500 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1500 0 0 {name=MDUMP2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=4 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1470 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 1740 1500 0 0 {name=l68 lab=dump2}
C {lab_pin.sym} 1780 1530 0 0 {name=l69 lab=drain2}
C {lab_pin.sym} 1780 1500 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 0 0 {name=MSINK2 model=sg13_hv_nmos w=4u l=2u ng=1 m=4 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1730 0 0 {name=l71 lab=drain2}
C {lab_pin.sym} 180 1760 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 220 1790 0 0 {name=l73 lab=source2}
C {lab_pin.sym} 220 1760 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/rppd.sym} 720 1760 0 0 {name=RDEG2_0 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l75 lab=source2}
C {lab_pin.sym} 720 1790 0 0 {name=l76 lab=deg2_1}
C {sg13g2_pr/rppd.sym} 1240 1760 0 0 {name=RDEG2_1 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 0 {name=l77 lab=deg2_1}
C {lab_pin.sym} 1240 1790 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1760 0 0 {name=MSTEER3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=8 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1730 0 0 {name=l79 lab=sum}
C {lab_pin.sym} 1740 1760 0 0 {name=l80 lab=steer3}
C {lab_pin.sym} 1780 1790 0 0 {name=l81 lab=drain3}
C {lab_pin.sym} 1780 1760 0 0 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2020 0 0 {name=MDUMP3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=8 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1990 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 180 2020 0 0 {name=l84 lab=dump3}
C {lab_pin.sym} 220 2050 0 0 {name=l85 lab=drain3}
C {lab_pin.sym} 220 2020 0 0 {name=l86 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2020 0 0 {name=MSINK3 model=sg13_hv_nmos w=4u l=2u ng=1 m=8 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1990 0 0 {name=l87 lab=drain3}
C {lab_pin.sym} 700 2020 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 740 2050 0 0 {name=l89 lab=source3}
C {lab_pin.sym} 740 2020 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 2020 0 0 {name=RDEG3 model=rppd w=1u l=32.06u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 1990 0 0 {name=l91 lab=source3}
C {lab_pin.sym} 1240 2050 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2020 0 0 {name=MSTEER4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=16 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1990 0 0 {name=l93 lab=sum}
C {lab_pin.sym} 1740 2020 0 0 {name=l94 lab=steer4}
C {lab_pin.sym} 1780 2050 0 0 {name=l95 lab=drain4}
C {lab_pin.sym} 1780 2020 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2280 0 0 {name=MDUMP4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=16 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2250 0 0 {name=l97 lab=vcc}
C {lab_pin.sym} 180 2280 0 0 {name=l98 lab=dump4}
C {lab_pin.sym} 220 2310 0 0 {name=l99 lab=drain4}
C {lab_pin.sym} 220 2280 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2280 0 0 {name=MSINK4 model=sg13_hv_nmos w=4u l=2u ng=1 m=16 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2250 0 0 {name=l101 lab=drain4}
C {lab_pin.sym} 700 2280 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 740 2310 0 0 {name=l103 lab=source4}
C {lab_pin.sym} 740 2280 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 2280 0 0 {name=RDEG4 model=rppd w=1u l=32.06u b=0 m=2 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 0 {name=l105 lab=source4}
C {lab_pin.sym} 1240 2310 0 0 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2280 0 0 {name=MSTEER5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=32 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2250 0 0 {name=l107 lab=sum}
C {lab_pin.sym} 1740 2280 0 0 {name=l108 lab=steer5}
C {lab_pin.sym} 1780 2310 0 0 {name=l109 lab=drain5}
C {lab_pin.sym} 1780 2280 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2540 0 0 {name=MDUMP5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=32 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2510 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 180 2540 0 0 {name=l112 lab=dump5}
C {lab_pin.sym} 220 2570 0 0 {name=l113 lab=drain5}
C {lab_pin.sym} 220 2540 0 0 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2540 0 0 {name=MSINK5 model=sg13_hv_nmos w=4u l=2u ng=1 m=32 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2510 0 0 {name=l115 lab=drain5}
C {lab_pin.sym} 700 2540 0 0 {name=l116 lab=iref}
C {lab_pin.sym} 740 2570 0 0 {name=l117 lab=source5}
C {lab_pin.sym} 740 2540 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 2540 0 0 {name=RDEG5 model=rppd w=1u l=32.06u b=0 m=4 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 2510 0 0 {name=l119 lab=source5}
C {lab_pin.sym} 1240 2570 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2540 0 0 {name=MINVP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2570 0 0 {name=l121 lab=code_bar0}
C {lab_pin.sym} 1740 2540 0 0 {name=l122 lab=code0}
C {lab_pin.sym} 1780 2510 0 0 {name=l123 lab=vdd_logic}
C {lab_pin.sym} 1780 2540 0 0 {name=l124 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2800 0 0 {name=MINVN0 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2770 0 0 {name=l125 lab=code_bar0}
C {lab_pin.sym} 180 2800 0 0 {name=l126 lab=code0}
C {lab_pin.sym} 220 2830 0 0 {name=l127 lab=gnd}
C {lab_pin.sym} 220 2800 0 0 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2800 0 0 {name=MPULL0 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2770 0 0 {name=l129 lab=shift_bar0}
C {lab_pin.sym} 700 2800 0 0 {name=l130 lab=code0}
C {lab_pin.sym} 740 2830 0 0 {name=l131 lab=gnd}
C {lab_pin.sym} 740 2800 0 0 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2800 0 0 {name=MPULLBAR0 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2770 0 0 {name=l133 lab=shift0}
C {lab_pin.sym} 1220 2800 0 0 {name=l134 lab=code_bar0}
C {lab_pin.sym} 1260 2830 0 0 {name=l135 lab=gnd}
C {lab_pin.sym} 1260 2800 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2800 0 0 {name=MHOLD0 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2830 0 0 {name=l137 lab=shift_bar0}
C {lab_pin.sym} 1740 2800 0 0 {name=l138 lab=shift0}
C {lab_pin.sym} 1780 2770 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 1780 2800 0 0 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3060 0 0 {name=MHOLDBAR0 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3090 0 0 {name=l141 lab=shift0}
C {lab_pin.sym} 180 3060 0 0 {name=l142 lab=shift_bar0}
C {lab_pin.sym} 220 3030 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 220 3060 0 0 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3060 0 0 {name=MSTEERP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3090 0 0 {name=l145 lab=steer0}
C {lab_pin.sym} 700 3060 0 0 {name=l146 lab=shift_bar0}
C {lab_pin.sym} 740 3030 0 0 {name=l147 lab=vcc}
C {lab_pin.sym} 740 3060 0 0 {name=l148 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 3060 0 0 {name=MSTEERN0 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3030 0 0 {name=l149 lab=steer0}
C {lab_pin.sym} 1220 3060 0 0 {name=l150 lab=shift_bar0}
C {lab_pin.sym} 1260 3090 0 0 {name=l151 lab=gnd}
C {lab_pin.sym} 1260 3060 0 0 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 3060 0 0 {name=MDUMPP0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3090 0 0 {name=l153 lab=dump0}
C {lab_pin.sym} 1740 3060 0 0 {name=l154 lab=shift0}
C {lab_pin.sym} 1780 3030 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 1780 3060 0 0 {name=l156 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3320 0 0 {name=MDUMPN0 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3290 0 0 {name=l157 lab=dump0}
C {lab_pin.sym} 180 3320 0 0 {name=l158 lab=shift0}
C {lab_pin.sym} 220 3350 0 0 {name=l159 lab=gnd}
C {lab_pin.sym} 220 3320 0 0 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3320 0 0 {name=MINVP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3350 0 0 {name=l161 lab=code_bar1}
C {lab_pin.sym} 700 3320 0 0 {name=l162 lab=code1}
C {lab_pin.sym} 740 3290 0 0 {name=l163 lab=vdd_logic}
C {lab_pin.sym} 740 3320 0 0 {name=l164 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 3320 0 0 {name=MINVN1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3290 0 0 {name=l165 lab=code_bar1}
C {lab_pin.sym} 1220 3320 0 0 {name=l166 lab=code1}
C {lab_pin.sym} 1260 3350 0 0 {name=l167 lab=gnd}
C {lab_pin.sym} 1260 3320 0 0 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 3320 0 0 {name=MPULL1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3290 0 0 {name=l169 lab=shift_bar1}
C {lab_pin.sym} 1740 3320 0 0 {name=l170 lab=code1}
C {lab_pin.sym} 1780 3350 0 0 {name=l171 lab=gnd}
C {lab_pin.sym} 1780 3320 0 0 {name=l172 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3580 0 0 {name=MPULLBAR1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3550 0 0 {name=l173 lab=shift1}
C {lab_pin.sym} 180 3580 0 0 {name=l174 lab=code_bar1}
C {lab_pin.sym} 220 3610 0 0 {name=l175 lab=gnd}
C {lab_pin.sym} 220 3580 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3580 0 0 {name=MHOLD1 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3610 0 0 {name=l177 lab=shift_bar1}
C {lab_pin.sym} 700 3580 0 0 {name=l178 lab=shift1}
C {lab_pin.sym} 740 3550 0 0 {name=l179 lab=vcc}
C {lab_pin.sym} 740 3580 0 0 {name=l180 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 3580 0 0 {name=MHOLDBAR1 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3610 0 0 {name=l181 lab=shift1}
C {lab_pin.sym} 1220 3580 0 0 {name=l182 lab=shift_bar1}
C {lab_pin.sym} 1260 3550 0 0 {name=l183 lab=vcc}
C {lab_pin.sym} 1260 3580 0 0 {name=l184 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 3580 0 0 {name=MSTEERP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3610 0 0 {name=l185 lab=steer1}
C {lab_pin.sym} 1740 3580 0 0 {name=l186 lab=shift_bar1}
C {lab_pin.sym} 1780 3550 0 0 {name=l187 lab=vcc}
C {lab_pin.sym} 1780 3580 0 0 {name=l188 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3840 0 0 {name=MSTEERN1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3810 0 0 {name=l189 lab=steer1}
C {lab_pin.sym} 180 3840 0 0 {name=l190 lab=shift_bar1}
C {lab_pin.sym} 220 3870 0 0 {name=l191 lab=gnd}
C {lab_pin.sym} 220 3840 0 0 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3840 0 0 {name=MDUMPP1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3870 0 0 {name=l193 lab=dump1}
C {lab_pin.sym} 700 3840 0 0 {name=l194 lab=shift1}
C {lab_pin.sym} 740 3810 0 0 {name=l195 lab=vcc}
C {lab_pin.sym} 740 3840 0 0 {name=l196 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 3840 0 0 {name=MDUMPN1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3810 0 0 {name=l197 lab=dump1}
C {lab_pin.sym} 1220 3840 0 0 {name=l198 lab=shift1}
C {lab_pin.sym} 1260 3870 0 0 {name=l199 lab=gnd}
C {lab_pin.sym} 1260 3840 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 3840 0 0 {name=MINVP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3870 0 0 {name=l201 lab=code_bar2}
C {lab_pin.sym} 1740 3840 0 0 {name=l202 lab=code2}
C {lab_pin.sym} 1780 3810 0 0 {name=l203 lab=vdd_logic}
C {lab_pin.sym} 1780 3840 0 0 {name=l204 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4100 0 0 {name=MINVN2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 4070 0 0 {name=l205 lab=code_bar2}
C {lab_pin.sym} 180 4100 0 0 {name=l206 lab=code2}
C {lab_pin.sym} 220 4130 0 0 {name=l207 lab=gnd}
C {lab_pin.sym} 220 4100 0 0 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 4100 0 0 {name=MPULL2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 4070 0 0 {name=l209 lab=shift_bar2}
C {lab_pin.sym} 700 4100 0 0 {name=l210 lab=code2}
C {lab_pin.sym} 740 4130 0 0 {name=l211 lab=gnd}
C {lab_pin.sym} 740 4100 0 0 {name=l212 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4100 0 0 {name=MPULLBAR2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 4070 0 0 {name=l213 lab=shift2}
C {lab_pin.sym} 1220 4100 0 0 {name=l214 lab=code_bar2}
C {lab_pin.sym} 1260 4130 0 0 {name=l215 lab=gnd}
C {lab_pin.sym} 1260 4100 0 0 {name=l216 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4100 0 0 {name=MHOLD2 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 4130 0 0 {name=l217 lab=shift_bar2}
C {lab_pin.sym} 1740 4100 0 0 {name=l218 lab=shift2}
C {lab_pin.sym} 1780 4070 0 0 {name=l219 lab=vcc}
C {lab_pin.sym} 1780 4100 0 0 {name=l220 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4360 0 0 {name=MHOLDBAR2 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 4390 0 0 {name=l221 lab=shift2}
C {lab_pin.sym} 180 4360 0 0 {name=l222 lab=shift_bar2}
C {lab_pin.sym} 220 4330 0 0 {name=l223 lab=vcc}
C {lab_pin.sym} 220 4360 0 0 {name=l224 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4360 0 0 {name=MSTEERP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 4390 0 0 {name=l225 lab=steer2}
C {lab_pin.sym} 700 4360 0 0 {name=l226 lab=shift_bar2}
C {lab_pin.sym} 740 4330 0 0 {name=l227 lab=vcc}
C {lab_pin.sym} 740 4360 0 0 {name=l228 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4360 0 0 {name=MSTEERN2 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 4330 0 0 {name=l229 lab=steer2}
C {lab_pin.sym} 1220 4360 0 0 {name=l230 lab=shift_bar2}
C {lab_pin.sym} 1260 4390 0 0 {name=l231 lab=gnd}
C {lab_pin.sym} 1260 4360 0 0 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4360 0 0 {name=MDUMPP2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 4390 0 0 {name=l233 lab=dump2}
C {lab_pin.sym} 1740 4360 0 0 {name=l234 lab=shift2}
C {lab_pin.sym} 1780 4330 0 0 {name=l235 lab=vcc}
C {lab_pin.sym} 1780 4360 0 0 {name=l236 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4620 0 0 {name=MDUMPN2 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 4590 0 0 {name=l237 lab=dump2}
C {lab_pin.sym} 180 4620 0 0 {name=l238 lab=shift2}
C {lab_pin.sym} 220 4650 0 0 {name=l239 lab=gnd}
C {lab_pin.sym} 220 4620 0 0 {name=l240 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4620 0 0 {name=MINVP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 4650 0 0 {name=l241 lab=code_bar3}
C {lab_pin.sym} 700 4620 0 0 {name=l242 lab=code3}
C {lab_pin.sym} 740 4590 0 0 {name=l243 lab=vdd_logic}
C {lab_pin.sym} 740 4620 0 0 {name=l244 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4620 0 0 {name=MINVN3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 4590 0 0 {name=l245 lab=code_bar3}
C {lab_pin.sym} 1220 4620 0 0 {name=l246 lab=code3}
C {lab_pin.sym} 1260 4650 0 0 {name=l247 lab=gnd}
C {lab_pin.sym} 1260 4620 0 0 {name=l248 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4620 0 0 {name=MPULL3 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 4590 0 0 {name=l249 lab=shift_bar3}
C {lab_pin.sym} 1740 4620 0 0 {name=l250 lab=code3}
C {lab_pin.sym} 1780 4650 0 0 {name=l251 lab=gnd}
C {lab_pin.sym} 1780 4620 0 0 {name=l252 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4880 0 0 {name=MPULLBAR3 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 4850 0 0 {name=l253 lab=shift3}
C {lab_pin.sym} 180 4880 0 0 {name=l254 lab=code_bar3}
C {lab_pin.sym} 220 4910 0 0 {name=l255 lab=gnd}
C {lab_pin.sym} 220 4880 0 0 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4880 0 0 {name=MHOLD3 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 4910 0 0 {name=l257 lab=shift_bar3}
C {lab_pin.sym} 700 4880 0 0 {name=l258 lab=shift3}
C {lab_pin.sym} 740 4850 0 0 {name=l259 lab=vcc}
C {lab_pin.sym} 740 4880 0 0 {name=l260 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 4880 0 0 {name=MHOLDBAR3 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 4910 0 0 {name=l261 lab=shift3}
C {lab_pin.sym} 1220 4880 0 0 {name=l262 lab=shift_bar3}
C {lab_pin.sym} 1260 4850 0 0 {name=l263 lab=vcc}
C {lab_pin.sym} 1260 4880 0 0 {name=l264 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4880 0 0 {name=MSTEERP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 4910 0 0 {name=l265 lab=steer3}
C {lab_pin.sym} 1740 4880 0 0 {name=l266 lab=shift_bar3}
C {lab_pin.sym} 1780 4850 0 0 {name=l267 lab=vcc}
C {lab_pin.sym} 1780 4880 0 0 {name=l268 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5140 0 0 {name=MSTEERN3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 5110 0 0 {name=l269 lab=steer3}
C {lab_pin.sym} 180 5140 0 0 {name=l270 lab=shift_bar3}
C {lab_pin.sym} 220 5170 0 0 {name=l271 lab=gnd}
C {lab_pin.sym} 220 5140 0 0 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5140 0 0 {name=MDUMPP3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 5170 0 0 {name=l273 lab=dump3}
C {lab_pin.sym} 700 5140 0 0 {name=l274 lab=shift3}
C {lab_pin.sym} 740 5110 0 0 {name=l275 lab=vcc}
C {lab_pin.sym} 740 5140 0 0 {name=l276 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 5140 0 0 {name=MDUMPN3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 5110 0 0 {name=l277 lab=dump3}
C {lab_pin.sym} 1220 5140 0 0 {name=l278 lab=shift3}
C {lab_pin.sym} 1260 5170 0 0 {name=l279 lab=gnd}
C {lab_pin.sym} 1260 5140 0 0 {name=l280 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 5140 0 0 {name=MINVP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 5170 0 0 {name=l281 lab=code_bar4}
C {lab_pin.sym} 1740 5140 0 0 {name=l282 lab=code4}
C {lab_pin.sym} 1780 5110 0 0 {name=l283 lab=vdd_logic}
C {lab_pin.sym} 1780 5140 0 0 {name=l284 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5400 0 0 {name=MINVN4 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 5370 0 0 {name=l285 lab=code_bar4}
C {lab_pin.sym} 180 5400 0 0 {name=l286 lab=code4}
C {lab_pin.sym} 220 5430 0 0 {name=l287 lab=gnd}
C {lab_pin.sym} 220 5400 0 0 {name=l288 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 5400 0 0 {name=MPULL4 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 5370 0 0 {name=l289 lab=shift_bar4}
C {lab_pin.sym} 700 5400 0 0 {name=l290 lab=code4}
C {lab_pin.sym} 740 5430 0 0 {name=l291 lab=gnd}
C {lab_pin.sym} 740 5400 0 0 {name=l292 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 5400 0 0 {name=MPULLBAR4 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 5370 0 0 {name=l293 lab=shift4}
C {lab_pin.sym} 1220 5400 0 0 {name=l294 lab=code_bar4}
C {lab_pin.sym} 1260 5430 0 0 {name=l295 lab=gnd}
C {lab_pin.sym} 1260 5400 0 0 {name=l296 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 5400 0 0 {name=MHOLD4 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 5430 0 0 {name=l297 lab=shift_bar4}
C {lab_pin.sym} 1740 5400 0 0 {name=l298 lab=shift4}
C {lab_pin.sym} 1780 5370 0 0 {name=l299 lab=vcc}
C {lab_pin.sym} 1780 5400 0 0 {name=l300 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 5660 0 0 {name=MHOLDBAR4 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 5690 0 0 {name=l301 lab=shift4}
C {lab_pin.sym} 180 5660 0 0 {name=l302 lab=shift_bar4}
C {lab_pin.sym} 220 5630 0 0 {name=l303 lab=vcc}
C {lab_pin.sym} 220 5660 0 0 {name=l304 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5660 0 0 {name=MSTEERP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 5690 0 0 {name=l305 lab=steer4}
C {lab_pin.sym} 700 5660 0 0 {name=l306 lab=shift_bar4}
C {lab_pin.sym} 740 5630 0 0 {name=l307 lab=vcc}
C {lab_pin.sym} 740 5660 0 0 {name=l308 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 5660 0 0 {name=MSTEERN4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 5630 0 0 {name=l309 lab=steer4}
C {lab_pin.sym} 1220 5660 0 0 {name=l310 lab=shift_bar4}
C {lab_pin.sym} 1260 5690 0 0 {name=l311 lab=gnd}
C {lab_pin.sym} 1260 5660 0 0 {name=l312 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 5660 0 0 {name=MDUMPP4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 5690 0 0 {name=l313 lab=dump4}
C {lab_pin.sym} 1740 5660 0 0 {name=l314 lab=shift4}
C {lab_pin.sym} 1780 5630 0 0 {name=l315 lab=vcc}
C {lab_pin.sym} 1780 5660 0 0 {name=l316 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5920 0 0 {name=MDUMPN4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 5890 0 0 {name=l317 lab=dump4}
C {lab_pin.sym} 180 5920 0 0 {name=l318 lab=shift4}
C {lab_pin.sym} 220 5950 0 0 {name=l319 lab=gnd}
C {lab_pin.sym} 220 5920 0 0 {name=l320 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5920 0 0 {name=MINVP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 5950 0 0 {name=l321 lab=code_bar5}
C {lab_pin.sym} 700 5920 0 0 {name=l322 lab=code5}
C {lab_pin.sym} 740 5890 0 0 {name=l323 lab=vdd_logic}
C {lab_pin.sym} 740 5920 0 0 {name=l324 lab=vdd_logic}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 5920 0 0 {name=MINVN5 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X ad=0.34p pd=2.68u as=0.34p ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 5890 0 0 {name=l325 lab=code_bar5}
C {lab_pin.sym} 1220 5920 0 0 {name=l326 lab=code5}
C {lab_pin.sym} 1260 5950 0 0 {name=l327 lab=gnd}
C {lab_pin.sym} 1260 5920 0 0 {name=l328 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 5920 0 0 {name=MPULL5 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 5890 0 0 {name=l329 lab=shift_bar5}
C {lab_pin.sym} 1740 5920 0 0 {name=l330 lab=code5}
C {lab_pin.sym} 1780 5950 0 0 {name=l331 lab=gnd}
C {lab_pin.sym} 1780 5920 0 0 {name=l332 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 6180 0 0 {name=MPULLBAR5 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 6150 0 0 {name=l333 lab=shift5}
C {lab_pin.sym} 180 6180 0 0 {name=l334 lab=code_bar5}
C {lab_pin.sym} 220 6210 0 0 {name=l335 lab=gnd}
C {lab_pin.sym} 220 6180 0 0 {name=l336 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 6180 0 0 {name=MHOLD5 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 6210 0 0 {name=l337 lab=shift_bar5}
C {lab_pin.sym} 700 6180 0 0 {name=l338 lab=shift5}
C {lab_pin.sym} 740 6150 0 0 {name=l339 lab=vcc}
C {lab_pin.sym} 740 6180 0 0 {name=l340 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 6180 0 0 {name=MHOLDBAR5 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X ad=0.17p pd=1.68u as=0.17p ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 6210 0 0 {name=l341 lab=shift5}
C {lab_pin.sym} 1220 6180 0 0 {name=l342 lab=shift_bar5}
C {lab_pin.sym} 1260 6150 0 0 {name=l343 lab=vcc}
C {lab_pin.sym} 1260 6180 0 0 {name=l344 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 6180 0 0 {name=MSTEERP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 6210 0 0 {name=l345 lab=steer5}
C {lab_pin.sym} 1740 6180 0 0 {name=l346 lab=shift_bar5}
C {lab_pin.sym} 1780 6150 0 0 {name=l347 lab=vcc}
C {lab_pin.sym} 1780 6180 0 0 {name=l348 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 6440 0 0 {name=MSTEERN5 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 6410 0 0 {name=l349 lab=steer5}
C {lab_pin.sym} 180 6440 0 0 {name=l350 lab=shift_bar5}
C {lab_pin.sym} 220 6470 0 0 {name=l351 lab=gnd}
C {lab_pin.sym} 220 6440 0 0 {name=l352 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 6440 0 0 {name=MDUMPP5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X ad=1.36p pd=8.68u as=1.36p ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 6470 0 0 {name=l353 lab=dump5}
C {lab_pin.sym} 700 6440 0 0 {name=l354 lab=shift5}
C {lab_pin.sym} 740 6410 0 0 {name=l355 lab=vcc}
C {lab_pin.sym} 740 6440 0 0 {name=l356 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 6440 0 0 {name=MDUMPN5 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X ad=0.68p pd=4.68u as=0.68p ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 6410 0 0 {name=l357 lab=dump5}
C {lab_pin.sym} 1220 6440 0 0 {name=l358 lab=shift5}
C {lab_pin.sym} 1260 6470 0 0 {name=l359 lab=gnd}
C {lab_pin.sym} 1260 6440 0 0 {name=l360 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 6440 0 0 {name=MSUM model=sg13_hv_pmos w=20u l=2u ng=1 m=20 spiceprefix=X ad=6.8p pd=40.68u as=6.8p ps=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 6470 0 0 {name=l361 lab=sum}
C {lab_pin.sym} 1740 6440 0 0 {name=l362 lab=sum}
C {lab_pin.sym} 1780 6410 0 0 {name=l363 lab=vcc}
C {lab_pin.sym} 1780 6440 0 0 {name=l364 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 6700 0 0 {name=MOUT model=sg13_hv_pmos w=20u l=2u ng=1 m=40 spiceprefix=X ad=6.8p pd=40.68u as=6.8p ps=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 6730 0 0 {name=l365 lab=iout}
C {lab_pin.sym} 180 6700 0 0 {name=l366 lab=sum}
C {lab_pin.sym} 220 6670 0 0 {name=l367 lab=vcc}
C {lab_pin.sym} 220 6700 0 0 {name=l368 lab=vcc}
