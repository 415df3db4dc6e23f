v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 160 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 200 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 240 0 0 {name=p_decision lab=decision}
T {ISOLATION} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RIP w=0.5e-6 l=3.27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ip}
T {10 kohm rhigh: settles within the
20 ns search wait, loads the
outputs by under 2% at any
frequency} -50 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RIN w=0.5e-6 l=3.27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=in}
T {PREAMPLIFIER} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MP1 w=64u l=0.75u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 430 0 1 {name=l7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {48 um2 per device for 0.8 mV
offset sigma, short and wide for
less gate capacitance} -50 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MP2 w=64u l=0.75u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 240 400 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 430 0 1 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CN1 w=4.2e-6 l=4.2e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 370 0 0 {name=l13 sig_type=std_logic lab=ip}
C {lab_pin.sym} 520 430 0 0 {name=l14 sig_type=std_logic lab=a2}
T {26 fF, about Cgd, cross-coupled to
cancel the Miller part of the
input capacitance} 470 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CN2 w=4.2e-6 l=4.2e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 370 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 780 430 0 0 {name=l16 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MT1 w=1u l=0.5u m=6 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l17 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 400 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {60 uA from the reference unit} 990 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RL1 w=2e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l22 sig_type=std_logic lab=a1}
T {8.3 kohm, 0.25 V drop, 128 um2 so
the loads add under 0.1 mV} 1250 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RL2 w=2e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 430 0 0 {name=l24 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MQ1 w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1800 400 0 0 {name=l26 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1840 430 0 1 {name=l27 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1840 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {32 um2, its offset is divided by
the first gain of 5} 1770 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MQ2 w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 620 0 0 {name=l30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 650 0 1 {name=l31 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 620 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 620 0 0 {name=MT2 w=1u l=0.5u m=6 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 590 0 1 {name=l33 sig_type=std_logic lab=t2}
C {lab_pin.sym} 240 620 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 650 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 620 0 1 {name=l36 sig_type=std_logic lab=vss}
T {60 uA, fast recovery after a large
step} 210 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 620 0 0 {name=RL3 w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 590 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 650 0 0 {name=l38 sig_type=std_logic lab=b2}
T {8.3 kohm, output common mode vdd -
0.25 V suits the latch} 470 665 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 620 0 0 {name=RL4 w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 590 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 650 0 0 {name=l40 sig_type=std_logic lab=b1}
T {CLOCK BUFFER} -60 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MCK1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l41 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {local clock buffer} -50 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MCK1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 240 900 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 930 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 900 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MCK2P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l49 sig_type=std_logic lab=clki}
C {lab_pin.sym} 500 900 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 870 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 900 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MCK2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l53 sig_type=std_logic lab=clki}
C {lab_pin.sym} 760 900 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 930 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 900 0 1 {name=l56 sig_type=std_logic lab=vss}
T {STRONGARM LATCH, EVALUATES WHILE CLK IS HIGH} -60 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MST w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l57 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 1300 0 0 {name=l58 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 1330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {clocked tail} -50 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=MS1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=l61 sig_type=std_logic lab=xa}
C {lab_pin.sym} 240 1300 0 0 {name=l62 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 1330 0 1 {name=l63 sig_type=std_logic lab=tn}
C {lab_pin.sym} 280 1300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {4 um2, offset divided by the
preamplifier gain of about 18} 210 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MS2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 1300 0 0 {name=l66 sig_type=std_logic lab=b2}
C {lab_pin.sym} 540 1330 0 1 {name=l67 sig_type=std_logic lab=tn}
C {lab_pin.sym} 540 1300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1300 0 0 {name=MS3 w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l69 sig_type=std_logic lab=ya}
C {lab_pin.sym} 760 1300 0 0 {name=l70 sig_type=std_logic lab=yb}
C {lab_pin.sym} 800 1330 0 1 {name=l71 sig_type=std_logic lab=xa}
C {lab_pin.sym} 800 1300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {regeneration pairs, 2u/0.26u for
four times the area of 1u/0.13u and
half the share of a length error} 730 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MS4 w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l73 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1020 1300 0 0 {name=l74 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1060 1330 0 1 {name=l75 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 1300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1300 0 0 {name=MS5 w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=l77 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1280 1300 0 0 {name=l78 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1320 1270 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1300 0 0 {name=MS6 w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 1 {name=l81 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1540 1300 0 0 {name=l82 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1580 1270 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1300 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1300 0 0 {name=MS7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1330 0 1 {name=l85 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1800 1300 0 0 {name=l86 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1840 1270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {reset while clk is low} 1770 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MS8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l89 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 1520 0 0 {name=l90 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 1490 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1520 0 0 {name=MS9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1550 0 1 {name=l93 sig_type=std_logic lab=xa}
C {lab_pin.sym} 240 1520 0 0 {name=l94 sig_type=std_logic lab=clki}
C {lab_pin.sym} 280 1490 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1520 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1520 0 0 {name=MS10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1550 0 1 {name=l97 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 1520 0 0 {name=l98 sig_type=std_logic lab=clki}
C {lab_pin.sym} 540 1490 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1520 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {SR LATCH AND OUTPUT} -60 1690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MIAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l101 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 1800 0 0 {name=l102 sig_type=std_logic lab=ya}
C {lab_pin.sym} 20 1770 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {equal loads on both latch outputs,
so the held state cannot bias the
next decision} -50 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MIAN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l105 sig_type=std_logic lab=sa}
C {lab_pin.sym} 240 1800 0 0 {name=l106 sig_type=std_logic lab=ya}
C {lab_pin.sym} 280 1830 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1800 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MIBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1830 0 1 {name=l109 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 1800 0 0 {name=l110 sig_type=std_logic lab=yb}
C {lab_pin.sym} 540 1770 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MIBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 1800 0 0 {name=l114 sig_type=std_logic lab=yb}
C {lab_pin.sym} 800 1830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MNAPA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l117 sig_type=std_logic lab=na_m}
C {lab_pin.sym} 1020 1800 0 0 {name=l118 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1060 1770 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {holds the decision until the next
strobe} 990 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MNAPB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 1 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 1800 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 1770 0 1 {name=l123 sig_type=std_logic lab=na_m}
C {lab_pin.sym} 1320 1800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MNANA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 1800 0 0 {name=l126 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1580 1830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MNANB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 1 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 1800 0 0 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 1840 1830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MNBPA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l133 sig_type=std_logic lab=nb_m}
C {lab_pin.sym} -20 2020 0 0 {name=l134 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1990 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2020 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2020 0 0 {name=MNBPB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 1 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 2020 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 1990 0 1 {name=l139 sig_type=std_logic lab=nb_m}
C {lab_pin.sym} 280 2020 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2020 0 0 {name=MNBNA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1990 0 1 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 2020 0 0 {name=l142 sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 2050 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2020 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2020 0 0 {name=MNBNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1990 0 1 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 2020 0 0 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 2050 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2020 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2020 0 0 {name=MIO1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l149 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 2020 0 0 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 1990 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2020 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2020 0 0 {name=MIO1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1990 0 1 {name=l153 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 2020 0 0 {name=l154 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 2050 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2020 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2020 0 0 {name=MIO2P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l157 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1540 2020 0 0 {name=l158 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1580 1990 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2020 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2020 0 0 {name=MIO2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1990 0 1 {name=l161 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1800 2020 0 0 {name=l162 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1840 2050 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2020 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MIODP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l165 sig_type=std_logic lab=qbn}
C {lab_pin.sym} -20 2240 0 0 {name=l166 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2210 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {dummy, balances the latch} -50 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2240 0 0 {name=MIODN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2210 0 1 {name=l169 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 240 2240 0 0 {name=l170 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 2270 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2240 0 1 {name=l172 sig_type=std_logic lab=vss}
