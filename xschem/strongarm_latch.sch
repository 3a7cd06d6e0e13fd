v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch: written by xschem/strongarm_latch.py, do not edit by hand} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {opin.sym} -200 200 0 0 {name=p6 lab=comp}
T {Input filters} 0 0 0 0 0.6 0.6 {}
T {Clock and tail gate} 0 282 0 0 0.6 0.6 {}
T {PMOS pair} 0 564 0 0 0.6 0.6 {}
T {StrongARM latch} 0 846 0 0 0.6 0.6 {}
T {Latch buffers} 0 1320 0 0 0.6 0.6 {}
T {Charge dummies} 0 1602 0 0 0.6 0.6 {}
T {SR latch and output} 0 1901 0 0 0.6 0.6 {}
T {filter 1 kohm} 100 60 0 0 0.25 0.25 {}
T {filter 5 pF, kickback to common mode} 380 60 0 0 0.25 0.25 {}
T {filter 1 kohm} 764 60 0 0 0.25 0.25 {}
T {filter 5 pF, kickback to common mode} 1044 60 0 0 0.25 0.25 {}
T {drives reset gates} 100 342 0 0 0.25 0.25 {}
T {drives reset gates} 380 342 0 0 0.25 0.25 {}
T {tail delay} 660 342 0 0 0.25 0.25 {}
T {tail delay} 940 342 0 0 0.25 0.25 {}
T {tail gate NAND} 1220 342 0 0 0.25 0.25 {}
T {tail gate NAND} 1500 342 0 0 0.25 0.25 {}
T {tail gate NAND} 1780 342 0 0 0.25 0.25 {}
T {tail gate NAND} 2060 342 0 0 0.25 0.25 {}
T {limits pair current, keeps gm/I high} 100 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 484 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 855 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1226 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1597 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 1968 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 2339 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 2710 624 0 0 0.25 0.25 {}
T {offset: 20 um2 per side in 4 units} 3081 624 0 0 0.25 0.25 {}
T {fast reset, ends latch crowbar} 3452 624 0 0 0.25 0.25 {}
T {fast reset, ends latch crowbar} 3797 624 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 100 906 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 464.5 906 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 829 906 0 0 0.25 0.25 {}
T {latch input, offset / preamp gain} 1193.5 906 0 0 0.25 0.25 {}
T {latch nmos} 1558 906 0 0 0.25 0.25 {}
T {latch nmos} 1838 906 0 0 0.25 0.25 {}
T {latch nmos} 2118 906 0 0 0.25 0.25 {}
T {latch nmos} 2398 906 0 0 0.25 0.25 {}
T {latch pmos} 2678 906 0 0 0.25 0.25 {}
T {latch pmos} 2958 906 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 100 1098 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 484 1098 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 868 1098 0 0 0.25 0.25 {}
T {precharge high, weak against crowbar} 1252 1098 0 0 0.25 0.25 {}
T {state-independent load} 100 1380 0 0 0.25 0.25 {}
T {state-independent load} 393 1380 0 0 0.25 0.25 {}
T {state-independent load} 686 1380 0 0 0.25 0.25 {}
T {state-independent load} 979 1380 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 100 1679 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 458 1679 0 0 0.25 0.25 {}
T {footer, twice a pull-down
so idle still falls quickly} 816 1662 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1141.5 1679 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 1499.5 1679 0 0 0.25 0.25 {}
T {as wide as the stack, idle
up with the tail gate} 1857.5 1662 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 2176.5 1679 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 2534.5 1679 0 0 0.25 0.25 {}
T {footer, twice a pull-down
so idle still falls quickly} 2892.5 1662 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 3218 1679 0 0 0.25 0.25 {}
T {decision pending, drives dummies} 3576 1679 0 0 0.25 0.25 {}
T {as wide as the stack, idle
up with the tail gate} 3934 1662 0 0 0.25 0.25 {}
T {cancels pair channel charge} 4253 1679 0 0 0.25 0.25 {}
T {cancels pair channel charge} 4578.5 1679 0 0 0.25 0.25 {}
T {NOR SR latch} 100 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 380 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 660 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 940 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 1220 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 1500 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 1780 1961 0 0 0.25 0.25 {}
T {NOR SR latch} 2060 1961 0 0 0.25 0.25 {}
T {drives 10 fF} 2340 1961 0 0 0.25 0.25 {}
T {drives 10 fF} 2620 1961 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 142 0 0 {name=Rinp model=rppd w=1u l=3.62u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 120 112 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 120 172 0 0 {name=l2 lab=inp_f}
C {sg13g2_pr/cap_cmim.sym} 400 142 0 0 {name=Cinp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 112 0 0 {name=l3 lab=inp_f}
C {lab_pin.sym} 400 172 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 784 142 0 0 {name=Rinn model=rppd w=1u l=3.62u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 784 112 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 784 172 0 0 {name=l6 lab=inn_f}
C {sg13g2_pr/cap_cmim.sym} 1064 142 0 0 {name=Cinn model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1064 112 0 0 {name=l7 lab=inn_f}
C {lab_pin.sym} 1064 172 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 424 0 0 {name=MNclk model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 394 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 100 424 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 140 454 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 140 424 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 424 0 0 {name=MPclk model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 454 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 380 424 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 394 0 0 {name=l15 lab=vdd_logic}
C {lab_pin.sym} 420 424 0 1 {name=l16 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 424 0 0 {name=MNclkd model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 394 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 660 424 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 700 454 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 700 424 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 424 0 0 {name=MPclkd model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 454 0 0 {name=l21 lab=clkd}
C {lab_pin.sym} 940 424 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 980 394 0 0 {name=l23 lab=vdd_logic}
C {lab_pin.sym} 980 424 0 1 {name=l24 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 424 0 0 {name=MNtailba model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 394 0 0 {name=l25 lab=tailb}
C {lab_pin.sym} 1220 424 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 1260 454 0 0 {name=l27 lab=tail_stack}
C {lab_pin.sym} 1260 424 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 424 0 0 {name=MNtailbb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 394 0 0 {name=l29 lab=tail_stack}
C {lab_pin.sym} 1500 424 0 0 {name=l30 lab=clkd}
C {lab_pin.sym} 1540 454 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1540 424 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 424 0 0 {name=MPtailba model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 454 0 0 {name=l33 lab=tailb}
C {lab_pin.sym} 1780 424 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1820 394 0 0 {name=l35 lab=vdd_logic}
C {lab_pin.sym} 1820 424 0 1 {name=l36 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 424 0 0 {name=MPtailbb model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2100 454 0 0 {name=l37 lab=tailb}
C {lab_pin.sym} 2060 424 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 2100 394 0 0 {name=l39 lab=vdd_logic}
C {lab_pin.sym} 2100 424 0 1 {name=l40 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 706 0 0 {name=MPtail model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 736 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 100 706 0 0 {name=l42 lab=tailb}
C {lab_pin.sym} 140 676 0 0 {name=l43 lab=vdd_logic}
C {lab_pin.sym} 140 706 0 1 {name=l44 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 504 706 0 0 {name=MPinp0 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 524 736 0 0 {name=l45 lab=fp}
C {lab_pin.sym} 484 706 0 0 {name=l46 lab=inp_f}
C {lab_pin.sym} 524 676 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 524 706 0 1 {name=l48 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 875 706 0 0 {name=MPinn0 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 895 736 0 0 {name=l49 lab=fn}
C {lab_pin.sym} 855 706 0 0 {name=l50 lab=inn_f}
C {lab_pin.sym} 895 676 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 895 706 0 1 {name=l52 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1246 706 0 0 {name=MPinp1 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1266 736 0 0 {name=l53 lab=fp}
C {lab_pin.sym} 1226 706 0 0 {name=l54 lab=inp_f}
C {lab_pin.sym} 1266 676 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1266 706 0 1 {name=l56 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1617 706 0 0 {name=MPinn1 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1637 736 0 0 {name=l57 lab=fn}
C {lab_pin.sym} 1597 706 0 0 {name=l58 lab=inn_f}
C {lab_pin.sym} 1637 676 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1637 706 0 1 {name=l60 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1988 706 0 0 {name=MPinp2 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2008 736 0 0 {name=l61 lab=fp}
C {lab_pin.sym} 1968 706 0 0 {name=l62 lab=inp_f}
C {lab_pin.sym} 2008 676 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 2008 706 0 1 {name=l64 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2359 706 0 0 {name=MPinn2 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2379 736 0 0 {name=l65 lab=fn}
C {lab_pin.sym} 2339 706 0 0 {name=l66 lab=inn_f}
C {lab_pin.sym} 2379 676 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 2379 706 0 1 {name=l68 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 706 0 0 {name=MPinp3 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2750 736 0 0 {name=l69 lab=fp}
C {lab_pin.sym} 2710 706 0 0 {name=l70 lab=inp_f}
C {lab_pin.sym} 2750 676 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 2750 706 0 1 {name=l72 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 3101 706 0 0 {name=MPinn3 model=sg13_lv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X ad=3.4p as=3.4p pd=20.68u ps=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3121 736 0 0 {name=l73 lab=fn}
C {lab_pin.sym} 3081 706 0 0 {name=l74 lab=inn_f}
C {lab_pin.sym} 3121 676 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 3121 706 0 1 {name=l76 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 3472 706 0 0 {name=MNrstfp model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3492 676 0 0 {name=l77 lab=fp}
C {lab_pin.sym} 3452 706 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 3492 736 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3492 706 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3817 706 0 0 {name=MNrstfn model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3837 676 0 0 {name=l81 lab=fn}
C {lab_pin.sym} 3797 706 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 3837 736 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3837 706 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 988 0 0 {name=MNfp0 model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 958 0 0 {name=l85 lab=yn}
C {lab_pin.sym} 100 988 0 0 {name=l86 lab=fp}
C {lab_pin.sym} 140 1018 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 140 988 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 484.5 988 0 0 {name=MNfn0 model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 504.5 958 0 0 {name=l89 lab=yp}
C {lab_pin.sym} 464.5 988 0 0 {name=l90 lab=fn}
C {lab_pin.sym} 504.5 1018 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 504.5 988 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 849 988 0 0 {name=MNfp1 model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 869 958 0 0 {name=l93 lab=yn}
C {lab_pin.sym} 829 988 0 0 {name=l94 lab=fp}
C {lab_pin.sym} 869 1018 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 869 988 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1213.5 988 0 0 {name=MNfn1 model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1233.5 958 0 0 {name=l97 lab=yp}
C {lab_pin.sym} 1193.5 988 0 0 {name=l98 lab=fn}
C {lab_pin.sym} 1233.5 1018 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1233.5 988 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1578 988 0 0 {name=MNlatp0 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1598 958 0 0 {name=l101 lab=op}
C {lab_pin.sym} 1558 988 0 0 {name=l102 lab=on}
C {lab_pin.sym} 1598 1018 0 0 {name=l103 lab=yp}
C {lab_pin.sym} 1598 988 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1858 988 0 0 {name=MNlatn0 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1878 958 0 0 {name=l105 lab=on}
C {lab_pin.sym} 1838 988 0 0 {name=l106 lab=op}
C {lab_pin.sym} 1878 1018 0 0 {name=l107 lab=yn}
C {lab_pin.sym} 1878 988 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2138 988 0 0 {name=MNlatp1 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2158 958 0 0 {name=l109 lab=op}
C {lab_pin.sym} 2118 988 0 0 {name=l110 lab=on}
C {lab_pin.sym} 2158 1018 0 0 {name=l111 lab=yp}
C {lab_pin.sym} 2158 988 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2418 988 0 0 {name=MNlatn1 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2438 958 0 0 {name=l113 lab=on}
C {lab_pin.sym} 2398 988 0 0 {name=l114 lab=op}
C {lab_pin.sym} 2438 1018 0 0 {name=l115 lab=yn}
C {lab_pin.sym} 2438 988 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2698 988 0 0 {name=MPlatp model=sg13_lv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2718 1018 0 0 {name=l117 lab=op}
C {lab_pin.sym} 2678 988 0 0 {name=l118 lab=on}
C {lab_pin.sym} 2718 958 0 0 {name=l119 lab=vdd_logic}
C {lab_pin.sym} 2718 988 0 1 {name=l120 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2978 988 0 0 {name=MPlatn model=sg13_lv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2998 1018 0 0 {name=l121 lab=on}
C {lab_pin.sym} 2958 988 0 0 {name=l122 lab=op}
C {lab_pin.sym} 2998 958 0 0 {name=l123 lab=vdd_logic}
C {lab_pin.sym} 2998 988 0 1 {name=l124 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1180 0 0 {name=MPpreop model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1210 0 0 {name=l125 lab=op}
C {lab_pin.sym} 100 1180 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 140 1150 0 0 {name=l127 lab=vdd_logic}
C {lab_pin.sym} 140 1180 0 1 {name=l128 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 504 1180 0 0 {name=MPpreon model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 524 1210 0 0 {name=l129 lab=on}
C {lab_pin.sym} 484 1180 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 524 1150 0 0 {name=l131 lab=vdd_logic}
C {lab_pin.sym} 524 1180 0 1 {name=l132 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 888 1180 0 0 {name=MPpreyp model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 908 1210 0 0 {name=l133 lab=yp}
C {lab_pin.sym} 868 1180 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 908 1150 0 0 {name=l135 lab=vdd_logic}
C {lab_pin.sym} 908 1180 0 1 {name=l136 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1272 1180 0 0 {name=MPpreyn model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1292 1210 0 0 {name=l137 lab=yn}
C {lab_pin.sym} 1252 1180 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 1292 1150 0 0 {name=l139 lab=vdd_logic}
C {lab_pin.sym} 1292 1180 0 1 {name=l140 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1462 0 0 {name=MNdp model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1432 0 0 {name=l141 lab=dp}
C {lab_pin.sym} 100 1462 0 0 {name=l142 lab=op}
C {lab_pin.sym} 140 1492 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 140 1462 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 413 1462 0 0 {name=MPdp model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 433 1492 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 393 1462 0 0 {name=l146 lab=op}
C {lab_pin.sym} 433 1432 0 0 {name=l147 lab=vdd_logic}
C {lab_pin.sym} 433 1462 0 1 {name=l148 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 706 1462 0 0 {name=MNdn model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 726 1432 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 686 1462 0 0 {name=l150 lab=on}
C {lab_pin.sym} 726 1492 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 726 1462 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 999 1462 0 0 {name=MPdn model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1019 1492 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 979 1462 0 0 {name=l154 lab=on}
C {lab_pin.sym} 1019 1432 0 0 {name=l155 lab=vdd_logic}
C {lab_pin.sym} 1019 1462 0 1 {name=l156 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1761 0 0 {name=MNidlepa model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 1731 0 0 {name=l157 lab=idle}
C {lab_pin.sym} 100 1761 0 0 {name=l158 lab=dp}
C {lab_pin.sym} 140 1791 0 0 {name=l159 lab=idlep_foot}
C {lab_pin.sym} 140 1761 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 478 1761 0 0 {name=MNidlepb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 498 1731 0 0 {name=l161 lab=idle}
C {lab_pin.sym} 458 1761 0 0 {name=l162 lab=dn}
C {lab_pin.sym} 498 1791 0 0 {name=l163 lab=idlep_foot}
C {lab_pin.sym} 498 1761 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 836 1761 0 0 {name=MNidlepc model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 856 1731 0 0 {name=l165 lab=idlep_foot}
C {lab_pin.sym} 816 1761 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 856 1791 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 856 1761 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1161.5 1761 0 0 {name=MPidlepa model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1181.5 1791 0 0 {name=l169 lab=idlep_stack}
C {lab_pin.sym} 1141.5 1761 0 0 {name=l170 lab=dp}
C {lab_pin.sym} 1181.5 1731 0 0 {name=l171 lab=vdd_logic}
C {lab_pin.sym} 1181.5 1761 0 1 {name=l172 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1519.5 1761 0 0 {name=MPidlepb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1539.5 1791 0 0 {name=l173 lab=idle}
C {lab_pin.sym} 1499.5 1761 0 0 {name=l174 lab=dn}
C {lab_pin.sym} 1539.5 1731 0 0 {name=l175 lab=idlep_stack}
C {lab_pin.sym} 1539.5 1761 0 1 {name=l176 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1877.5 1761 0 0 {name=MPidlepc model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1897.5 1791 0 0 {name=l177 lab=idle}
C {lab_pin.sym} 1857.5 1761 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 1897.5 1731 0 0 {name=l179 lab=vdd_logic}
C {lab_pin.sym} 1897.5 1761 0 1 {name=l180 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 2196.5 1761 0 0 {name=MNidlena model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2216.5 1731 0 0 {name=l181 lab=idle}
C {lab_pin.sym} 2176.5 1761 0 0 {name=l182 lab=dn}
C {lab_pin.sym} 2216.5 1791 0 0 {name=l183 lab=idlen_foot}
C {lab_pin.sym} 2216.5 1761 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2554.5 1761 0 0 {name=MNidlenb model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2574.5 1731 0 0 {name=l185 lab=idle}
C {lab_pin.sym} 2534.5 1761 0 0 {name=l186 lab=dp}
C {lab_pin.sym} 2574.5 1791 0 0 {name=l187 lab=idlen_foot}
C {lab_pin.sym} 2574.5 1761 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2912.5 1761 0 0 {name=MNidlenc model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2932.5 1731 0 0 {name=l189 lab=idlen_foot}
C {lab_pin.sym} 2892.5 1761 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 2932.5 1791 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2932.5 1761 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3238 1761 0 0 {name=MPidlena model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3258 1791 0 0 {name=l193 lab=idlen_stack}
C {lab_pin.sym} 3218 1761 0 0 {name=l194 lab=dn}
C {lab_pin.sym} 3258 1731 0 0 {name=l195 lab=vdd_logic}
C {lab_pin.sym} 3258 1761 0 1 {name=l196 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 3596 1761 0 0 {name=MPidlenb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3616 1791 0 0 {name=l197 lab=idle}
C {lab_pin.sym} 3576 1761 0 0 {name=l198 lab=dp}
C {lab_pin.sym} 3616 1731 0 0 {name=l199 lab=idlen_stack}
C {lab_pin.sym} 3616 1761 0 1 {name=l200 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 3954 1761 0 0 {name=MPidlenc model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3974 1791 0 0 {name=l201 lab=idle}
C {lab_pin.sym} 3934 1761 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 3974 1731 0 0 {name=l203 lab=vdd_logic}
C {lab_pin.sym} 3974 1761 0 1 {name=l204 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 4273 1761 0 0 {name=MPdummyinp model=sg13_lv_pmos w=36u l=0.5u ng=8 m=1 spiceprefix=X ad=12.24p as=12.24p pd=77.44u ps=77.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4293 1791 0 0 {name=l205 lab=idle}
C {lab_pin.sym} 4253 1761 0 0 {name=l206 lab=inp_f}
C {lab_pin.sym} 4293 1731 0 0 {name=l207 lab=idle}
C {lab_pin.sym} 4293 1761 0 1 {name=l208 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 4598.5 1761 0 0 {name=MPdummyinn model=sg13_lv_pmos w=36u l=0.5u ng=8 m=1 spiceprefix=X ad=12.24p as=12.24p pd=77.44u ps=77.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4618.5 1791 0 0 {name=l209 lab=idle}
C {lab_pin.sym} 4578.5 1761 0 0 {name=l210 lab=inn_f}
C {lab_pin.sym} 4618.5 1731 0 0 {name=l211 lab=idle}
C {lab_pin.sym} 4618.5 1761 0 1 {name=l212 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2043 0 0 {name=MNseta model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 2013 0 0 {name=l213 lab=qn}
C {lab_pin.sym} 100 2043 0 0 {name=l214 lab=dp}
C {lab_pin.sym} 140 2073 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 140 2043 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2043 0 0 {name=MNsetb model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 2013 0 0 {name=l217 lab=qn}
C {lab_pin.sym} 380 2043 0 0 {name=l218 lab=q}
C {lab_pin.sym} 420 2073 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 420 2043 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2043 0 0 {name=MPseta model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 2073 0 0 {name=l221 lab=set_stack}
C {lab_pin.sym} 660 2043 0 0 {name=l222 lab=dp}
C {lab_pin.sym} 700 2013 0 0 {name=l223 lab=vdd_logic}
C {lab_pin.sym} 700 2043 0 1 {name=l224 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2043 0 0 {name=MPsetb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 2073 0 0 {name=l225 lab=qn}
C {lab_pin.sym} 940 2043 0 0 {name=l226 lab=q}
C {lab_pin.sym} 980 2013 0 0 {name=l227 lab=set_stack}
C {lab_pin.sym} 980 2043 0 1 {name=l228 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2043 0 0 {name=MNclra model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1260 2013 0 0 {name=l229 lab=q}
C {lab_pin.sym} 1220 2043 0 0 {name=l230 lab=dn}
C {lab_pin.sym} 1260 2073 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1260 2043 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2043 0 0 {name=MNclrb model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 2013 0 0 {name=l233 lab=q}
C {lab_pin.sym} 1500 2043 0 0 {name=l234 lab=qn}
C {lab_pin.sym} 1540 2073 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1540 2043 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2043 0 0 {name=MPclra model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 2073 0 0 {name=l237 lab=clr_stack}
C {lab_pin.sym} 1780 2043 0 0 {name=l238 lab=dn}
C {lab_pin.sym} 1820 2013 0 0 {name=l239 lab=vdd_logic}
C {lab_pin.sym} 1820 2043 0 1 {name=l240 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2043 0 0 {name=MPclrb model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2100 2073 0 0 {name=l241 lab=q}
C {lab_pin.sym} 2060 2043 0 0 {name=l242 lab=qn}
C {lab_pin.sym} 2100 2013 0 0 {name=l243 lab=clr_stack}
C {lab_pin.sym} 2100 2043 0 1 {name=l244 lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2043 0 0 {name=MNout model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2380 2013 0 0 {name=l245 lab=comp}
C {lab_pin.sym} 2340 2043 0 0 {name=l246 lab=qn}
C {lab_pin.sym} 2380 2073 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2380 2043 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 2043 0 0 {name=MPout model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2660 2073 0 0 {name=l249 lab=comp}
C {lab_pin.sym} 2620 2043 0 0 {name=l250 lab=qn}
C {lab_pin.sym} 2660 2013 0 0 {name=l251 lab=vdd_logic}
C {lab_pin.sym} 2660 2043 0 1 {name=l252 lab=vdd_logic}
