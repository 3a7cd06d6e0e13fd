v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch: written by xschem/strongarm_latch.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {opin.sym} -200 200 0 0 {name=p6 lab=comp}
T {filter 1 kohm} 260 160 0 0 0.25 0.25 {}
T {filter 5 pF, kickback to common mode} 780 160 0 0 0.25 0.25 {}
T {filter 1 kohm} 1300 160 0 0 0.25 0.25 {}
T {filter 5 pF, kickback to common mode} 1820 160 0 0 0.25 0.25 {}
T {drives reset gates} 260 420 0 0 0.25 0.25 {}
T {drives reset gates} 780 420 0 0 0.25 0.25 {}
T {tail delay} 1300 420 0 0 0.25 0.25 {}
T {tail delay} 1820 420 0 0 0.25 0.25 {}
T {tail gate NAND} 260 680 0 0 0.25 0.25 {}
T {tail gate NAND} 780 680 0 0 0.25 0.25 {}
T {tail gate NAND} 1300 680 0 0 0.25 0.25 {}
T {tail gate NAND} 1820 680 0 0 0.25 0.25 {}
T {limits pair current, keeps gm/I high} 260 940 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 780 940 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1300 940 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1820 940 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 260 1200 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 780 1200 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1300 1200 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1820 1200 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 260 1460 0 0 0.25 0.25 {}
T {fast reset, ends latch crowbar} 780 1460 0 0 0.25 0.25 {}
T {fast reset, ends latch crowbar} 1300 1460 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 1820 1460 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 260 1720 0 0 0.25 0.25 {}
T {latch nmos} 780 1720 0 0 0.25 0.25 {}
T {latch nmos} 1300 1720 0 0 0.25 0.25 {}
T {latch pmos} 1820 1720 0 0 0.25 0.25 {}
T {latch pmos} 260 1980 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 780 1980 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 1300 1980 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 1820 1980 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 260 2240 0 0 0.25 0.25 {}
T {state-independent load} 780 2240 0 0 0.25 0.25 {}
T {state-independent load} 1300 2240 0 0 0.25 0.25 {}
T {state-independent load} 1820 2240 0 0 0.25 0.25 {}
T {state-independent load} 260 2500 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 780 2500 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1300 2500 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1820 2500 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 260 2760 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 780 2760 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1300 2760 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1820 2760 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 260 3020 0 0 0.25 0.25 {}
T {cancels pair channel charge} 780 3020 0 0 0.25 0.25 {}
T {cancels pair channel charge} 1300 3020 0 0 0.25 0.25 {}
T {NOR SR latch} 1820 3020 0 0 0.25 0.25 {}
T {NOR SR latch} 260 3280 0 0 0.25 0.25 {}
T {NOR SR latch} 780 3280 0 0 0.25 0.25 {}
T {NOR SR latch} 1300 3280 0 0 0.25 0.25 {}
T {NOR SR latch} 1820 3280 0 0 0.25 0.25 {}
T {NOR SR latch} 260 3540 0 0 0.25 0.25 {}
T {NOR SR latch} 780 3540 0 0 0.25 0.25 {}
T {NOR SR latch} 1300 3540 0 0 0.25 0.25 {}
T {drives 10 fF} 1820 3540 0 0 0.25 0.25 {}
T {drives 10 fF} 260 3800 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rinp model=rppd w=1u l=3.62u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=inp_f}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=Cinp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l3 lab=inp_f}
C {lab_pin.sym} 720 230 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=Rinn model=rppd w=1u l=3.62u b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 1240 230 0 0 {name=l6 lab=inn_f}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=Cinn model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l7 lab=inn_f}
C {lab_pin.sym} 1760 230 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNclk model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 430 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 180 460 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 490 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 220 460 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MPclk model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 490 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 700 460 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 740 430 0 0 {name=l15 lab=vdd_logic}
C {lab_pin.sym} 740 460 0 0 {name=l16 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 460 0 0 {name=MNclkd model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 430 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 1220 460 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1260 490 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1260 460 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 460 0 0 {name=MPclkd model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 490 0 0 {name=l21 lab=clkd}
C {lab_pin.sym} 1740 460 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 1780 430 0 0 {name=l23 lab=vdd_logic}
C {lab_pin.sym} 1780 460 0 0 {name=l24 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MNtailba model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 690 0 0 {name=l25 lab=tailb}
C {lab_pin.sym} 180 720 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 220 750 0 0 {name=l27 lab=tail_stack}
C {lab_pin.sym} 220 720 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNtailbb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 690 0 0 {name=l29 lab=tail_stack}
C {lab_pin.sym} 700 720 0 0 {name=l30 lab=clkd}
C {lab_pin.sym} 740 750 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 740 720 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=MPtailba model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 750 0 0 {name=l33 lab=tailb}
C {lab_pin.sym} 1220 720 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1260 690 0 0 {name=l35 lab=vdd_logic}
C {lab_pin.sym} 1260 720 0 0 {name=l36 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 720 0 0 {name=MPtailbb model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 750 0 0 {name=l37 lab=tailb}
C {lab_pin.sym} 1740 720 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 1780 690 0 0 {name=l39 lab=vdd_logic}
C {lab_pin.sym} 1780 720 0 0 {name=l40 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MPtail model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1010 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 180 980 0 0 {name=l42 lab=tailb}
C {lab_pin.sym} 220 950 0 0 {name=l43 lab=vdd_logic}
C {lab_pin.sym} 220 980 0 0 {name=l44 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 980 0 0 {name=MPinp0 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1010 0 0 {name=l45 lab=fp}
C {lab_pin.sym} 700 980 0 0 {name=l46 lab=inp_f}
C {lab_pin.sym} 740 950 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 740 980 0 0 {name=l48 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 980 0 0 {name=MPinn0 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 1010 0 0 {name=l49 lab=fn}
C {lab_pin.sym} 1220 980 0 0 {name=l50 lab=inn_f}
C {lab_pin.sym} 1260 950 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1260 980 0 0 {name=l52 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 980 0 0 {name=MPinp1 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1010 0 0 {name=l53 lab=fp}
C {lab_pin.sym} 1740 980 0 0 {name=l54 lab=inp_f}
C {lab_pin.sym} 1780 950 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1780 980 0 0 {name=l56 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MPinn1 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1270 0 0 {name=l57 lab=fn}
C {lab_pin.sym} 180 1240 0 0 {name=l58 lab=inn_f}
C {lab_pin.sym} 220 1210 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 220 1240 0 0 {name=l60 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1240 0 0 {name=MPinp2 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1270 0 0 {name=l61 lab=fp}
C {lab_pin.sym} 700 1240 0 0 {name=l62 lab=inp_f}
C {lab_pin.sym} 740 1210 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 740 1240 0 0 {name=l64 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1240 0 0 {name=MPinn2 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 1270 0 0 {name=l65 lab=fn}
C {lab_pin.sym} 1220 1240 0 0 {name=l66 lab=inn_f}
C {lab_pin.sym} 1260 1210 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1260 1240 0 0 {name=l68 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1240 0 0 {name=MPinp3 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1270 0 0 {name=l69 lab=fp}
C {lab_pin.sym} 1740 1240 0 0 {name=l70 lab=inp_f}
C {lab_pin.sym} 1780 1210 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 1780 1240 0 0 {name=l72 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPinn3 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1530 0 0 {name=l73 lab=fn}
C {lab_pin.sym} 180 1500 0 0 {name=l74 lab=inn_f}
C {lab_pin.sym} 220 1470 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 220 1500 0 0 {name=l76 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1500 0 0 {name=MNrstfp model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1470 0 0 {name=l77 lab=fp}
C {lab_pin.sym} 700 1500 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 740 1530 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 740 1500 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1500 0 0 {name=MNrstfn model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 1470 0 0 {name=l81 lab=fn}
C {lab_pin.sym} 1220 1500 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1260 1530 0 0 {name=l83 lab=gnd}
C {lab_pin.sym} 1260 1500 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1500 0 0 {name=MNfp model=sg13_lv_nmos w=8u l=1u ng=1 m=1 spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1470 0 0 {name=l85 lab=yn}
C {lab_pin.sym} 1740 1500 0 0 {name=l86 lab=fp}
C {lab_pin.sym} 1780 1530 0 0 {name=l87 lab=gnd}
C {lab_pin.sym} 1780 1500 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=MNfn model=sg13_lv_nmos w=8u l=1u ng=1 m=1 spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1730 0 0 {name=l89 lab=yp}
C {lab_pin.sym} 180 1760 0 0 {name=l90 lab=fn}
C {lab_pin.sym} 220 1790 0 0 {name=l91 lab=gnd}
C {lab_pin.sym} 220 1760 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MNlatp model=sg13_lv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 1730 0 0 {name=l93 lab=op}
C {lab_pin.sym} 700 1760 0 0 {name=l94 lab=on}
C {lab_pin.sym} 740 1790 0 0 {name=l95 lab=yp}
C {lab_pin.sym} 740 1760 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1760 0 0 {name=MNlatn model=sg13_lv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 1730 0 0 {name=l97 lab=on}
C {lab_pin.sym} 1220 1760 0 0 {name=l98 lab=op}
C {lab_pin.sym} 1260 1790 0 0 {name=l99 lab=yn}
C {lab_pin.sym} 1260 1760 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1760 0 0 {name=MPlatp model=sg13_lv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 1790 0 0 {name=l101 lab=op}
C {lab_pin.sym} 1740 1760 0 0 {name=l102 lab=on}
C {lab_pin.sym} 1780 1730 0 0 {name=l103 lab=vdd_logic}
C {lab_pin.sym} 1780 1760 0 0 {name=l104 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2020 0 0 {name=MPlatn model=sg13_lv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2050 0 0 {name=l105 lab=on}
C {lab_pin.sym} 180 2020 0 0 {name=l106 lab=op}
C {lab_pin.sym} 220 1990 0 0 {name=l107 lab=vdd_logic}
C {lab_pin.sym} 220 2020 0 0 {name=l108 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2020 0 0 {name=MPpreop model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2050 0 0 {name=l109 lab=op}
C {lab_pin.sym} 700 2020 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 740 1990 0 0 {name=l111 lab=vdd_logic}
C {lab_pin.sym} 740 2020 0 0 {name=l112 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2020 0 0 {name=MPpreon model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2050 0 0 {name=l113 lab=on}
C {lab_pin.sym} 1220 2020 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1260 1990 0 0 {name=l115 lab=vdd_logic}
C {lab_pin.sym} 1260 2020 0 0 {name=l116 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2020 0 0 {name=MPpreyp model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2050 0 0 {name=l117 lab=yp}
C {lab_pin.sym} 1740 2020 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 1780 1990 0 0 {name=l119 lab=vdd_logic}
C {lab_pin.sym} 1780 2020 0 0 {name=l120 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2280 0 0 {name=MPpreyn model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2310 0 0 {name=l121 lab=yn}
C {lab_pin.sym} 180 2280 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 220 2250 0 0 {name=l123 lab=vdd_logic}
C {lab_pin.sym} 220 2280 0 0 {name=l124 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2280 0 0 {name=MNdp model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2250 0 0 {name=l125 lab=dp}
C {lab_pin.sym} 700 2280 0 0 {name=l126 lab=op}
C {lab_pin.sym} 740 2310 0 0 {name=l127 lab=gnd}
C {lab_pin.sym} 740 2280 0 0 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2280 0 0 {name=MPdp model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2310 0 0 {name=l129 lab=dp}
C {lab_pin.sym} 1220 2280 0 0 {name=l130 lab=op}
C {lab_pin.sym} 1260 2250 0 0 {name=l131 lab=vdd_logic}
C {lab_pin.sym} 1260 2280 0 0 {name=l132 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2280 0 0 {name=MNdn model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2250 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 1740 2280 0 0 {name=l134 lab=on}
C {lab_pin.sym} 1780 2310 0 0 {name=l135 lab=gnd}
C {lab_pin.sym} 1780 2280 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2540 0 0 {name=MPdn model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2570 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 180 2540 0 0 {name=l138 lab=on}
C {lab_pin.sym} 220 2510 0 0 {name=l139 lab=vdd_logic}
C {lab_pin.sym} 220 2540 0 0 {name=l140 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2540 0 0 {name=MNidlepa model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2510 0 0 {name=l141 lab=idle}
C {lab_pin.sym} 700 2540 0 0 {name=l142 lab=dp}
C {lab_pin.sym} 740 2570 0 0 {name=l143 lab=gnd}
C {lab_pin.sym} 740 2540 0 0 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2540 0 0 {name=MNidlepb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2510 0 0 {name=l145 lab=idle}
C {lab_pin.sym} 1220 2540 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 1260 2570 0 0 {name=l147 lab=gnd}
C {lab_pin.sym} 1260 2540 0 0 {name=l148 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2540 0 0 {name=MPidlepa model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2570 0 0 {name=l149 lab=idlep_stack}
C {lab_pin.sym} 1740 2540 0 0 {name=l150 lab=dp}
C {lab_pin.sym} 1780 2510 0 0 {name=l151 lab=vdd_logic}
C {lab_pin.sym} 1780 2540 0 0 {name=l152 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MPidlepb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 2830 0 0 {name=l153 lab=idle}
C {lab_pin.sym} 180 2800 0 0 {name=l154 lab=dn}
C {lab_pin.sym} 220 2770 0 0 {name=l155 lab=idlep_stack}
C {lab_pin.sym} 220 2800 0 0 {name=l156 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2800 0 0 {name=MNidlena model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 2770 0 0 {name=l157 lab=idle}
C {lab_pin.sym} 700 2800 0 0 {name=l158 lab=dn}
C {lab_pin.sym} 740 2830 0 0 {name=l159 lab=gnd}
C {lab_pin.sym} 740 2800 0 0 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2800 0 0 {name=MNidlenb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2770 0 0 {name=l161 lab=idle}
C {lab_pin.sym} 1220 2800 0 0 {name=l162 lab=dp}
C {lab_pin.sym} 1260 2830 0 0 {name=l163 lab=gnd}
C {lab_pin.sym} 1260 2800 0 0 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2800 0 0 {name=MPidlena model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 2830 0 0 {name=l165 lab=idlen_stack}
C {lab_pin.sym} 1740 2800 0 0 {name=l166 lab=dn}
C {lab_pin.sym} 1780 2770 0 0 {name=l167 lab=vdd_logic}
C {lab_pin.sym} 1780 2800 0 0 {name=l168 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3060 0 0 {name=MPidlenb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3090 0 0 {name=l169 lab=idle}
C {lab_pin.sym} 180 3060 0 0 {name=l170 lab=dp}
C {lab_pin.sym} 220 3030 0 0 {name=l171 lab=idlen_stack}
C {lab_pin.sym} 220 3060 0 0 {name=l172 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3060 0 0 {name=MPdummyinp model=sg13_lv_pmos w=36u l=0.5u ng=8 m=1 spiceprefix=X ad=12.24p as=12.24p pd=77.44u ps=77.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3090 0 0 {name=l173 lab=idle}
C {lab_pin.sym} 700 3060 0 0 {name=l174 lab=inp_f}
C {lab_pin.sym} 740 3030 0 0 {name=l175 lab=idle}
C {lab_pin.sym} 740 3060 0 0 {name=l176 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3060 0 0 {name=MPdummyinn model=sg13_lv_pmos w=36u l=0.5u ng=8 m=1 spiceprefix=X ad=12.24p as=12.24p pd=77.44u ps=77.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3090 0 0 {name=l177 lab=idle}
C {lab_pin.sym} 1220 3060 0 0 {name=l178 lab=inn_f}
C {lab_pin.sym} 1260 3030 0 0 {name=l179 lab=idle}
C {lab_pin.sym} 1260 3060 0 0 {name=l180 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3060 0 0 {name=MNseta model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3030 0 0 {name=l181 lab=qn}
C {lab_pin.sym} 1740 3060 0 0 {name=l182 lab=dp}
C {lab_pin.sym} 1780 3090 0 0 {name=l183 lab=gnd}
C {lab_pin.sym} 1780 3060 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3320 0 0 {name=MNsetb model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3290 0 0 {name=l185 lab=qn}
C {lab_pin.sym} 180 3320 0 0 {name=l186 lab=q}
C {lab_pin.sym} 220 3350 0 0 {name=l187 lab=gnd}
C {lab_pin.sym} 220 3320 0 0 {name=l188 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3320 0 0 {name=MPseta model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3350 0 0 {name=l189 lab=set_stack}
C {lab_pin.sym} 700 3320 0 0 {name=l190 lab=dp}
C {lab_pin.sym} 740 3290 0 0 {name=l191 lab=vdd_logic}
C {lab_pin.sym} 740 3320 0 0 {name=l192 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3320 0 0 {name=MPsetb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3350 0 0 {name=l193 lab=qn}
C {lab_pin.sym} 1220 3320 0 0 {name=l194 lab=q}
C {lab_pin.sym} 1260 3290 0 0 {name=l195 lab=set_stack}
C {lab_pin.sym} 1260 3320 0 0 {name=l196 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3320 0 0 {name=MNclra model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3290 0 0 {name=l197 lab=q}
C {lab_pin.sym} 1740 3320 0 0 {name=l198 lab=dn}
C {lab_pin.sym} 1780 3350 0 0 {name=l199 lab=gnd}
C {lab_pin.sym} 1780 3320 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3580 0 0 {name=MNclrb model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3550 0 0 {name=l201 lab=q}
C {lab_pin.sym} 180 3580 0 0 {name=l202 lab=qn}
C {lab_pin.sym} 220 3610 0 0 {name=l203 lab=gnd}
C {lab_pin.sym} 220 3580 0 0 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3580 0 0 {name=MPclra model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 3610 0 0 {name=l205 lab=clr_stack}
C {lab_pin.sym} 700 3580 0 0 {name=l206 lab=dn}
C {lab_pin.sym} 740 3550 0 0 {name=l207 lab=vdd_logic}
C {lab_pin.sym} 740 3580 0 0 {name=l208 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3580 0 0 {name=MPclrb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 3610 0 0 {name=l209 lab=q}
C {lab_pin.sym} 1220 3580 0 0 {name=l210 lab=qn}
C {lab_pin.sym} 1260 3550 0 0 {name=l211 lab=clr_stack}
C {lab_pin.sym} 1260 3580 0 0 {name=l212 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3580 0 0 {name=MNout model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1780 3550 0 0 {name=l213 lab=comp}
C {lab_pin.sym} 1740 3580 0 0 {name=l214 lab=qn}
C {lab_pin.sym} 1780 3610 0 0 {name=l215 lab=gnd}
C {lab_pin.sym} 1780 3580 0 0 {name=l216 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3840 0 0 {name=MPout model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 3870 0 0 {name=l217 lab=comp}
C {lab_pin.sym} 180 3840 0 0 {name=l218 lab=qn}
C {lab_pin.sym} 220 3810 0 0 {name=l219 lab=vdd_logic}
C {lab_pin.sym} 220 3840 0 0 {name=l220 lab=vdd_logic}
