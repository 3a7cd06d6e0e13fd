v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: written by xschem/lna_core.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=emit}
C {iopin.sym} -200 160 0 0 {name=p5 lab=degen}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
C {ipin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {opin.sym} -200 280 0 0 {name=p8 lab=sense}
C {iopin.sym} -200 320 0 0 {name=p9 lab=iref}
C {opin.sym} -200 360 0 0 {name=p10 lab=ref_tap}
T {Q2, cascode} 0 0 0 0 0.6 0.6 {}
T {Q1, input device} 0 299 0 0 0.6 0.6 {}
T {Emitter degeneration} 0 598 0 0 0.6 0.6 {}
T {Replica mirror} 0 897 0 0 0.6 0.6 {}
T {Bias resistors} 0 1196 0 0 0.6 0.6 {}
T {Cascode-base stack} 0 1512 0 0 0.6 0.6 {}
T {Decoupling} 0 1811 0 0 0.6 0.6 {}
T {cascode: 0.6 mA per
emitter, low C at out} 497 60 0 0 0.25 0.25 {}
T {Cb 2.4 pF: DC block, part of the match} 100 376 0 0 0.25 0.25 {}
T {Q1 slice: 8 x Nx=5
averages the 10% area draw} 497 359 0 0 0.25 0.25 {}
T {R_E = 5 replica units in
parallel: 80 ohm, 0.2 V} 100 658 0 0 0.25 0.25 {}
T {C_E 101 pF: above 100 pF
for low-band stability} 1526 658 0 0 0.25 0.25 {}
T {R_comp 25 kohm = 5 x R_iso:
same base drop as Q1} 100 957 0 0 0.25 0.25 {}
T {replica: 8 x Nx=1 at the core density} 425.5 974 0 0 0.25 0.25 {}
T {2.70 ohm: with its metal, 5 x the
core return (Le loss and metal)} 2776 957 0 0 0.25 0.25 {}
T {R_Erep unit 400 ohm: 0.2 V at 0.5 mA} 3140.5 974 0 0 0.25 0.25 {}
T {R_iso 5 kohm: low-band shunt
conductance, 0.25 dB NF} 100 1273 0 0 0.25 0.25 {}
T {R_ref = 5 R_Erep units at 100 uA} 432 1290 0 0 0.25 0.25 {}
T {8.5 ohm centres the truncating SAR
between the corners' nominal crossings} 1910 1273 0 0 0.25 0.25 {}
T {Kelvin tap at R_ref's top for the
latch: no current, so the iref
route's drop stays out of the trim} 2307 1256 0 0 0.25 0.25 {}
T {7.7 kohm: 60 uA stack, 0.1 mA budget} 100 1589 0 0 0.25 0.25 {}
T {8.3 kohm: 0.52 of vcc above two
VBE, so Q1 avalanches little} 484 1572 0 0 0.25 0.25 {}
T {diode drop tracking VBE2} 835.5 1589 0 0 0.25 0.25 {}
T {second drop, Nx=1 like QD1} 1141.5 1589 0 0 0.25 0.25 {}
T {bias line decap 7.5 pF} 100 1888 0 0 0.25 0.25 {}
T {cascode base decap 10.8
pF: K above 1 to 20 GHz} 393 1871 0 0 0.25 0.25 {}
T {damps the decap against the
supply and ground bond wires} 692.5 1871 0 0 0.25 0.25 {}
T {supply decap 25 pF} 1024.5 1888 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 517 159 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 537 129 0 0 {name=l1 lab=out}
C {lab_pin.sym} 497 159 0 0 {name=l2 lab=cbase}
C {lab_pin.sym} 537 189 0 0 {name=l3 lab=casc}
C {lab_pin.sym} 537 159 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 458 0 0 {name=CB model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 428 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 488 0 0 {name=l6 lab=base}
C {sg13g2_pr/npn13G2.sym} 517 458 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 537 428 0 0 {name=l7 lab=casc}
C {lab_pin.sym} 497 458 0 0 {name=l8 lab=base}
C {lab_pin.sym} 537 488 0 0 {name=l9 lab=emit}
C {lab_pin.sym} 537 458 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 836 458 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 856 428 0 0 {name=l11 lab=casc}
C {lab_pin.sym} 816 458 0 0 {name=l12 lab=base}
C {lab_pin.sym} 856 488 0 0 {name=l13 lab=emit}
C {lab_pin.sym} 856 458 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1116 458 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1136 428 0 0 {name=l15 lab=casc}
C {lab_pin.sym} 1096 458 0 0 {name=l16 lab=base}
C {lab_pin.sym} 1136 488 0 0 {name=l17 lab=emit}
C {lab_pin.sym} 1136 458 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1396 458 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1416 428 0 0 {name=l19 lab=casc}
C {lab_pin.sym} 1376 458 0 0 {name=l20 lab=base}
C {lab_pin.sym} 1416 488 0 0 {name=l21 lab=emit}
C {lab_pin.sym} 1416 458 0 1 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1676 458 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1696 428 0 0 {name=l23 lab=casc}
C {lab_pin.sym} 1656 458 0 0 {name=l24 lab=base}
C {lab_pin.sym} 1696 488 0 0 {name=l25 lab=emit}
C {lab_pin.sym} 1696 458 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1956 458 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1976 428 0 0 {name=l27 lab=casc}
C {lab_pin.sym} 1936 458 0 0 {name=l28 lab=base}
C {lab_pin.sym} 1976 488 0 0 {name=l29 lab=emit}
C {lab_pin.sym} 1976 458 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2236 458 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 2256 428 0 0 {name=l31 lab=casc}
C {lab_pin.sym} 2216 458 0 0 {name=l32 lab=base}
C {lab_pin.sym} 2256 488 0 0 {name=l33 lab=emit}
C {lab_pin.sym} 2256 458 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2516 458 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 2536 428 0 0 {name=l35 lab=casc}
C {lab_pin.sym} 2496 458 0 0 {name=l36 lab=base}
C {lab_pin.sym} 2536 488 0 0 {name=l37 lab=emit}
C {lab_pin.sym} 2536 458 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 120 757 0 0 {name=RE_0 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 727 0 0 {name=l39 lab=degen}
C {lab_pin.sym} 120 787 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 426 757 0 0 {name=RE_1 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 426 727 0 0 {name=l41 lab=degen}
C {lab_pin.sym} 426 787 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 706 757 0 0 {name=RE_2 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 706 727 0 0 {name=l43 lab=degen}
C {lab_pin.sym} 706 787 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 986 757 0 0 {name=RE_3 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 986 727 0 0 {name=l45 lab=degen}
C {lab_pin.sym} 986 787 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 1266 757 0 0 {name=RE_4 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1266 727 0 0 {name=l47 lab=degen}
C {lab_pin.sym} 1266 787 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1546 757 0 0 {name=CE model=cap_cmim w=65e-6 l=65e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1546 727 0 0 {name=l49 lab=degen}
C {lab_pin.sym} 1546 787 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 120 1056 0 0 {name=RCOMP model=rppd w=1e-6 l=96.2e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 1026 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 120 1086 0 0 {name=l52 lab=rbase}
C {sg13g2_pr/npn13G2.sym} 445.5 1056 0 0 {name=QR_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 465.5 1026 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 425.5 1056 0 0 {name=l54 lab=rbase}
C {lab_pin.sym} 465.5 1086 0 0 {name=l55 lab=remit}
C {lab_pin.sym} 465.5 1056 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 836 1056 0 0 {name=QR_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 856 1026 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 816 1056 0 0 {name=l58 lab=rbase}
C {lab_pin.sym} 856 1086 0 0 {name=l59 lab=remit}
C {lab_pin.sym} 856 1056 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1116 1056 0 0 {name=QR_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1136 1026 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 1096 1056 0 0 {name=l62 lab=rbase}
C {lab_pin.sym} 1136 1086 0 0 {name=l63 lab=remit}
C {lab_pin.sym} 1136 1056 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1396 1056 0 0 {name=QR_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1416 1026 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 1376 1056 0 0 {name=l66 lab=rbase}
C {lab_pin.sym} 1416 1086 0 0 {name=l67 lab=remit}
C {lab_pin.sym} 1416 1056 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1676 1056 0 0 {name=QR_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1696 1026 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 1656 1056 0 0 {name=l70 lab=rbase}
C {lab_pin.sym} 1696 1086 0 0 {name=l71 lab=remit}
C {lab_pin.sym} 1696 1056 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1956 1056 0 0 {name=QR_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1976 1026 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 1936 1056 0 0 {name=l74 lab=rbase}
C {lab_pin.sym} 1976 1086 0 0 {name=l75 lab=remit}
C {lab_pin.sym} 1976 1056 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2236 1056 0 0 {name=QR_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2256 1026 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} 2216 1056 0 0 {name=l78 lab=rbase}
C {lab_pin.sym} 2256 1086 0 0 {name=l79 lab=remit}
C {lab_pin.sym} 2256 1056 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2516 1056 0 0 {name=QR_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2536 1026 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} 2496 1056 0 0 {name=l82 lab=rbase}
C {lab_pin.sym} 2536 1086 0 0 {name=l83 lab=remit}
C {lab_pin.sym} 2536 1056 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rsil.sym} 2796 1056 0 0 {name=RRET model=rsil w=6e-6 l=1.04e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2796 1026 0 0 {name=l85 lab=remit}
C {lab_pin.sym} 2796 1086 0 0 {name=l86 lab=sense}
C {sg13g2_pr/rppd.sym} 3160.5 1056 0 0 {name=REREP model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 3160.5 1026 0 0 {name=l87 lab=sense}
C {lab_pin.sym} 3160.5 1086 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 120 1372 0 0 {name=RISO model=rppd w=1e-6 l=19.1e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 1342 0 0 {name=l89 lab=ibias}
C {lab_pin.sym} 120 1402 0 0 {name=l90 lab=base}
C {sg13g2_pr/rppd.sym} 452 1372 0 0 {name=RREF_0 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 452 1342 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 452 1402 0 0 {name=l92 lab=refchain1}
C {sg13g2_pr/rppd.sym} 810 1372 0 0 {name=RREF_1 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 810 1342 0 0 {name=l93 lab=refchain1}
C {lab_pin.sym} 810 1402 0 0 {name=l94 lab=refchain2}
C {sg13g2_pr/rppd.sym} 1090 1372 0 0 {name=RREF_2 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1090 1342 0 0 {name=l95 lab=refchain2}
C {lab_pin.sym} 1090 1402 0 0 {name=l96 lab=refchain3}
C {sg13g2_pr/rppd.sym} 1370 1372 0 0 {name=RREF_3 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1370 1342 0 0 {name=l97 lab=refchain3}
C {lab_pin.sym} 1370 1402 0 0 {name=l98 lab=refchain4}
C {sg13g2_pr/rppd.sym} 1650 1372 0 0 {name=RREF_4 model=rppd w=2e-6 l=2.816e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1650 1342 0 0 {name=l99 lab=refchain4}
C {lab_pin.sym} 1650 1402 0 0 {name=l100 lab=refchain5}
C {sg13g2_pr/rppd.sym} 1930 1372 0 0 {name=RHALF model=rppd w=23.5e-6 l=0.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1930 1342 0 0 {name=l101 lab=refchain5}
C {lab_pin.sym} 1930 1402 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 2327 1372 0 0 {name=RTAP model=rppd w=2e-6 l=0.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2327 1342 0 0 {name=l103 lab=iref}
C {lab_pin.sym} 2327 1402 0 0 {name=l104 lab=ref_tap}
C {sg13g2_pr/rppd.sym} 120 1671 0 0 {name=RTOP model=rppd w=1e-6 l=29.3e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 1641 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 120 1701 0 0 {name=l106 lab=cbase}
C {sg13g2_pr/rppd.sym} 504 1671 0 0 {name=RBOT model=rppd w=1e-6 l=31.8e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 504 1641 0 0 {name=l107 lab=cbase}
C {lab_pin.sym} 504 1701 0 0 {name=l108 lab=stack1}
C {sg13g2_pr/npn13G2.sym} 855.5 1671 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 875.5 1641 0 0 {name=l109 lab=stack1}
C {lab_pin.sym} 835.5 1671 0 0 {name=l110 lab=stack1}
C {lab_pin.sym} 875.5 1701 0 0 {name=l111 lab=stack2}
C {lab_pin.sym} 875.5 1671 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1161.5 1671 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1181.5 1641 0 0 {name=l113 lab=stack2}
C {lab_pin.sym} 1141.5 1671 0 0 {name=l114 lab=stack2}
C {lab_pin.sym} 1181.5 1701 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1181.5 1671 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1970 0 0 {name=CBIAS model=cap_cmim w=50e-6 l=50e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 120 1940 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 120 2000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 413 1970 0 0 {name=CCASC model=cap_cmim w=60e-6 l=60e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 413 1940 0 0 {name=l119 lab=cbase}
C {lab_pin.sym} 413 2000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 712.5 1970 0 0 {name=RDAMP model=rppd w=30e-6 l=0.5e-6 b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 712.5 1940 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 712.5 2000 0 0 {name=l122 lab=vcc_decap}
C {sg13g2_pr/cap_cmim.sym} 1044.5 1970 0 0 {name=CVCC model=cap_cmim w=65e-6 l=65e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1044.5 1940 0 0 {name=l123 lab=vcc_decap}
C {lab_pin.sym} 1044.5 2000 0 0 {name=l124 lab=vss}
