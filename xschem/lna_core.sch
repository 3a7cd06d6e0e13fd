v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: written by xschem/lna_core.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=emit}
C {iopin.sym} -200 160 0 0 {name=p5 lab=degen}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
C {ipin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {opin.sym} -200 280 0 0 {name=p8 lab=sense}
C {iopin.sym} -200 320 0 0 {name=p9 lab=iref}
T {Q1 slice: 8 x Nx=5 averages the 10% area draw} 260 160 0 0 0.25 0.25 {}
T {cascode: 0.6 mA per emitter, low C at out} 260 680 0 0 0.25 0.25 {}
T {Cb 2.4 pF: DC block, part of the match} 780 680 0 0 0.25 0.25 {}
T {R_E = 5 replica units in parallel: 80 ohm, 0.2 V} 1300 680 0 0 0.25 0.25 {}
T {C_E 101 pF: above 100 pF for low-band stability} 1820 940 0 0 0.25 0.25 {}
T {replica: 8 x Nx=1 at the core density} 260 1200 0 0 0.25 0.25 {}
T {3.26 ohm: with its metal, 5 x the core return (Le loss and metal)} 260 1720 0 0 0.25 0.25 {}
T {R_comp 25 kohm = 5 x R_iso: same base drop as Q1} 780 1720 0 0 0.25 0.25 {}
T {R_iso 5 kohm: low-band shunt conductance, 0.25 dB NF} 1300 1720 0 0 0.25 0.25 {}
T {bias line decap 7.5 pF} 1820 1720 0 0 0.25 0.25 {}
T {R_Erep unit 400 ohm: 0.2 V at 0.5 mA} 260 1980 0 0 0.25 0.25 {}
T {R_ref = 5 R_Erep units at 100 uA} 780 1980 0 0 0.25 0.25 {}
T {3.3 ohm: centres the truncating SAR on the mismatch runs at tt and fast_hot} 1300 2240 0 0 0.25 0.25 {}
T {7.7 kohm: 60 uA stack, 0.1 mA budget} 1820 2240 0 0 0.25 0.25 {}
T {8.3 kohm: 0.52 of vcc above two VBE, so Q1 avalanches little} 260 2500 0 0 0.25 0.25 {}
T {diode drop tracking VBE2} 780 2500 0 0 0.25 0.25 {}
T {second drop, Nx=1 like QD1} 1300 2500 0 0 0.25 0.25 {}
T {cascode base decap 10.8 pF: K above 1 to 20 GHz} 1820 2500 0 0 0.25 0.25 {}
T {supply decap 25 pF} 260 2760 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=casc}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=base}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=emit}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 740 170 0 0 {name=l5 lab=casc}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=base}
C {lab_pin.sym} 740 230 0 0 {name=l7 lab=emit}
C {lab_pin.sym} 740 200 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1260 170 0 0 {name=l9 lab=casc}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=base}
C {lab_pin.sym} 1260 230 0 0 {name=l11 lab=emit}
C {lab_pin.sym} 1260 200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1780 170 0 0 {name=l13 lab=casc}
C {lab_pin.sym} 1740 200 0 0 {name=l14 lab=base}
C {lab_pin.sym} 1780 230 0 0 {name=l15 lab=emit}
C {lab_pin.sym} 1780 200 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 460 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 220 430 0 0 {name=l17 lab=casc}
C {lab_pin.sym} 180 460 0 0 {name=l18 lab=base}
C {lab_pin.sym} 220 490 0 0 {name=l19 lab=emit}
C {lab_pin.sym} 220 460 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 460 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 740 430 0 0 {name=l21 lab=casc}
C {lab_pin.sym} 700 460 0 0 {name=l22 lab=base}
C {lab_pin.sym} 740 490 0 0 {name=l23 lab=emit}
C {lab_pin.sym} 740 460 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 460 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1260 430 0 0 {name=l25 lab=casc}
C {lab_pin.sym} 1220 460 0 0 {name=l26 lab=base}
C {lab_pin.sym} 1260 490 0 0 {name=l27 lab=emit}
C {lab_pin.sym} 1260 460 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 460 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1780 430 0 0 {name=l29 lab=casc}
C {lab_pin.sym} 1740 460 0 0 {name=l30 lab=base}
C {lab_pin.sym} 1780 490 0 0 {name=l31 lab=emit}
C {lab_pin.sym} 1780 460 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 720 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 690 0 0 {name=l33 lab=out}
C {lab_pin.sym} 180 720 0 0 {name=l34 lab=cbase}
C {lab_pin.sym} 220 750 0 0 {name=l35 lab=casc}
C {lab_pin.sym} 220 720 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=CB model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l37 lab=in}
C {lab_pin.sym} 720 750 0 0 {name=l38 lab=base}
C {sg13g2_pr/rppd.sym} 1240 720 0 0 {name=RE_0 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 690 0 0 {name=l39 lab=degen}
C {lab_pin.sym} 1240 750 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 720 0 0 {name=RE_1 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l41 lab=degen}
C {lab_pin.sym} 1760 750 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 980 0 0 {name=RE_2 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l43 lab=degen}
C {lab_pin.sym} 200 1010 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/rppd.sym} 720 980 0 0 {name=RE_3 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l45 lab=degen}
C {lab_pin.sym} 720 1010 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 980 0 0 {name=RE_4 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 950 0 0 {name=l47 lab=degen}
C {lab_pin.sym} 1240 1010 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 980 0 0 {name=CE model=cap_cmim w=65e-6 l=65e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l49 lab=degen}
C {lab_pin.sym} 1760 1010 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 1240 0 0 {name=QR_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1210 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 180 1240 0 0 {name=l52 lab=rbase}
C {lab_pin.sym} 220 1270 0 0 {name=l53 lab=remit}
C {lab_pin.sym} 220 1240 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 1240 0 0 {name=QR_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1210 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 700 1240 0 0 {name=l56 lab=rbase}
C {lab_pin.sym} 740 1270 0 0 {name=l57 lab=remit}
C {lab_pin.sym} 740 1240 0 0 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 1240 0 0 {name=QR_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1210 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 1220 1240 0 0 {name=l60 lab=rbase}
C {lab_pin.sym} 1260 1270 0 0 {name=l61 lab=remit}
C {lab_pin.sym} 1260 1240 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 1240 0 0 {name=QR_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1210 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 1740 1240 0 0 {name=l64 lab=rbase}
C {lab_pin.sym} 1780 1270 0 0 {name=l65 lab=remit}
C {lab_pin.sym} 1780 1240 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=QR_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1470 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 180 1500 0 0 {name=l68 lab=rbase}
C {lab_pin.sym} 220 1530 0 0 {name=l69 lab=remit}
C {lab_pin.sym} 220 1500 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 1500 0 0 {name=QR_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1470 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 700 1500 0 0 {name=l72 lab=rbase}
C {lab_pin.sym} 740 1530 0 0 {name=l73 lab=remit}
C {lab_pin.sym} 740 1500 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 1500 0 0 {name=QR_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 1220 1500 0 0 {name=l76 lab=rbase}
C {lab_pin.sym} 1260 1530 0 0 {name=l77 lab=remit}
C {lab_pin.sym} 1260 1500 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 1500 0 0 {name=QR_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 1740 1500 0 0 {name=l80 lab=rbase}
C {lab_pin.sym} 1780 1530 0 0 {name=l81 lab=remit}
C {lab_pin.sym} 1780 1500 0 0 {name=l82 lab=gnd}
C {sg13g2_pr/rsil.sym} 200 1760 0 0 {name=RRET model=rsil w=6e-6 l=1.52e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 1730 0 0 {name=l83 lab=remit}
C {lab_pin.sym} 200 1790 0 0 {name=l84 lab=sense}
C {sg13g2_pr/rppd.sym} 720 1760 0 0 {name=RCOMP model=rppd w=1e-6 l=96.2e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} 720 1790 0 0 {name=l86 lab=rbase}
C {sg13g2_pr/rppd.sym} 1240 1760 0 0 {name=RISO model=rppd w=1e-6 l=19.1e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 1240 1790 0 0 {name=l88 lab=base}
C {sg13g2_pr/cap_cmim.sym} 1760 1760 0 0 {name=CBIAS model=cap_cmim w=50e-6 l=50e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 0 {name=l89 lab=ibias}
C {lab_pin.sym} 1760 1790 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 2020 0 0 {name=REREP model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 1990 0 0 {name=l91 lab=sense}
C {lab_pin.sym} 200 2050 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/rppd.sym} 720 2020 0 0 {name=RREF_0 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 1990 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 720 2050 0 0 {name=l94 lab=refchain1}
C {sg13g2_pr/rppd.sym} 1240 2020 0 0 {name=RREF_1 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 1990 0 0 {name=l95 lab=refchain1}
C {lab_pin.sym} 1240 2050 0 0 {name=l96 lab=refchain2}
C {sg13g2_pr/rppd.sym} 1760 2020 0 0 {name=RREF_2 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 1990 0 0 {name=l97 lab=refchain2}
C {lab_pin.sym} 1760 2050 0 0 {name=l98 lab=refchain3}
C {sg13g2_pr/rppd.sym} 200 2280 0 0 {name=RREF_3 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 2250 0 0 {name=l99 lab=refchain3}
C {lab_pin.sym} 200 2310 0 0 {name=l100 lab=refchain4}
C {sg13g2_pr/rppd.sym} 720 2280 0 0 {name=RREF_4 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 720 2250 0 0 {name=l101 lab=refchain4}
C {lab_pin.sym} 720 2310 0 0 {name=l102 lab=refchain5}
C {sg13g2_pr/rppd.sym} 1240 2280 0 0 {name=RHALF model=rppd w=60e-6 l=0.5e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 0 {name=l103 lab=refchain5}
C {lab_pin.sym} 1240 2310 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 2280 0 0 {name=RTOP model=rppd w=1e-6 l=29.3e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1760 2250 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1760 2310 0 0 {name=l106 lab=cbase}
C {sg13g2_pr/rppd.sym} 200 2540 0 0 {name=RBOT model=rppd w=1e-6 l=31.8e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 2510 0 0 {name=l107 lab=cbase}
C {lab_pin.sym} 200 2570 0 0 {name=l108 lab=stack1}
C {sg13g2_pr/npn13G2.sym} 720 2540 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 2510 0 0 {name=l109 lab=stack1}
C {lab_pin.sym} 700 2540 0 0 {name=l110 lab=stack1}
C {lab_pin.sym} 740 2570 0 0 {name=l111 lab=stack2}
C {lab_pin.sym} 740 2540 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 2540 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 2510 0 0 {name=l113 lab=stack2}
C {lab_pin.sym} 1220 2540 0 0 {name=l114 lab=stack2}
C {lab_pin.sym} 1260 2570 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} 1260 2540 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2540 0 0 {name=CCASC model=cap_cmim w=60e-6 l=60e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1760 2510 0 0 {name=l117 lab=cbase}
C {lab_pin.sym} 1760 2570 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=CVCC model=cap_cmim w=65e-6 l=65e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l119 lab=vcc}
C {lab_pin.sym} 200 2830 0 0 {name=l120 lab=gnd}
