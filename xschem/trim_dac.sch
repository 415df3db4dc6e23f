v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p_code5 lab=code5}
C {ipin.sym} -400 160 0 0 {name=p_code4 lab=code4}
C {ipin.sym} -400 200 0 0 {name=p_code3 lab=code3}
C {ipin.sym} -400 240 0 0 {name=p_code2 lab=code2}
C {ipin.sym} -400 280 0 0 {name=p_code1 lab=code1}
C {ipin.sym} -400 320 0 0 {name=p_code0 lab=code0}
C {ipin.sym} -400 440 0 0 {name=p_done lab=done}
C {iopin.sym} -400 360 0 0 {name=p_outp lab=outp}
C {iopin.sym} -400 400 0 0 {name=p_outn lab=outn}
T {BIAS} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference unit copy, 10 uA, held
at Vds = nbias} -50 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS unit, 8u/1u for a low
saturation voltage at 1.08 V, gate
set by the loop} 210 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MRT w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=bt}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {amplifier tail} 470 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MR1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=ba}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=nd}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=bt}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {keeps the unit copy at the Vds of
the reference diode, so the span
does not follow vdd} 730 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MR2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MR3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {mirror load} 1250 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MR4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RRZ w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 30 0 0 {name=l30 sig_type=std_logic lab=bz}
T {nulling resistor, about 2/gm of
MPB} 1770 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CRC w=28e-6 l=28e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 190 0 0 {name=l31 sig_type=std_logic lab=bz}
C {lab_pin.sym} 0 250 0 0 {name=l32 sig_type=std_logic lab=pbias}
T {1.2 pF across MPB, 65 degrees or
more at every corner} -50 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPREF w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l33 sig_type=std_logic lab=rhi}
C {lab_pin.sym} 240 220 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 190 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {half unit, 5 uA into the span
resistor} 210 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RREF w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l37 sig_type=std_logic lab=rhi}
C {lab_pin.sym} 520 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {span = 5 uA x 40 kohm = 0.2 V,
rppd like the loads} 470 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MBL w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l41 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {10 uA bleed keeps the rail
follower conducting} 990 265 0 0 0.15 0.15 {}
T {SPAN REGULATOR} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MHT w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=h_tail}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {tail 10 uA} -50 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MH1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l49 sig_type=std_logic lab=h_n1}
C {lab_pin.sym} 240 400 0 0 {name=l50 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 280 370 0 1 {name=l51 sig_type=std_logic lab=h_tail}
C {lab_pin.sym} 280 400 0 1 {name=l52 sig_type=std_logic lab=h_tail}
T {PMOS input, ladder near ground} 210 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MH2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l53 sig_type=std_logic lab=h_o1}
C {lab_pin.sym} 500 400 0 0 {name=l54 sig_type=std_logic lab=rhi}
C {lab_pin.sym} 540 370 0 1 {name=l55 sig_type=std_logic lab=h_tail}
C {lab_pin.sym} 540 400 0 1 {name=l56 sig_type=std_logic lab=h_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MH3 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 sig_type=std_logic lab=h_n1}
C {lab_pin.sym} 760 400 0 0 {name=l58 sig_type=std_logic lab=h_n1}
C {lab_pin.sym} 800 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {long mirror load} 730 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MH4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l61 sig_type=std_logic lab=h_o1}
C {lab_pin.sym} 1020 400 0 0 {name=l62 sig_type=std_logic lab=h_n1}
C {lab_pin.sym} 1060 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MH6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=gvhi}
C {lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=h_o1}
C {lab_pin.sym} 1320 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {twice the load density, no
systematic offset} 1250 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MH7 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l69 sig_type=std_logic lab=gvhi}
C {lab_pin.sym} 1540 400 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {second stage 10 uA, swings to vdd
- 0.15 V} 1510 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 400 0 0 {name=RHZ w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l73 sig_type=std_logic lab=h_o1}
C {lab_pin.sym} 1820 430 0 0 {name=l74 sig_type=std_logic lab=h_cz}
T {5 kohm nulling resistor} 1770 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=CHC w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 590 0 0 {name=l75 sig_type=std_logic lab=h_cz}
C {lab_pin.sym} 0 650 0 0 {name=l76 sig_type=std_logic lab=gvhi}
T {300 fF, slower span loop} -50 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 620 0 0 {name=MH w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 590 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 620 0 0 {name=l78 sig_type=std_logic lab=gvhi}
C {lab_pin.sym} 280 650 0 1 {name=l79 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 280 620 0 1 {name=l80 sig_type=std_logic lab=vss}
T {follower, sources up to 25 uA into
the ladders} 210 665 0 0 0.15 0.15 {}
T {TRANSCONDUCTOR INTO OUTN, CODE LADDER} -60 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MAT w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l81 sig_type=std_logic lab=a_tail}
C {lab_pin.sym} -20 900 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 870 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {tail 10 uA} -50 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MA1 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l85 sig_type=std_logic lab=a_n1}
C {lab_pin.sym} 240 900 0 0 {name=l86 sig_type=std_logic lab=xa}
C {lab_pin.sym} 280 870 0 1 {name=l87 sig_type=std_logic lab=a_tail}
C {lab_pin.sym} 280 900 0 1 {name=l88 sig_type=std_logic lab=a_tail}
T {wider than its partner for a 15 mV
pedestal, both sides conduct at
codes 0 and 63} 210 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MA2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l89 sig_type=std_logic lab=a_o1}
C {lab_pin.sym} 500 900 0 0 {name=l90 sig_type=std_logic lab=va}
C {lab_pin.sym} 540 870 0 1 {name=l91 sig_type=std_logic lab=a_tail}
C {lab_pin.sym} 540 900 0 1 {name=l92 sig_type=std_logic lab=a_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MA3 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l93 sig_type=std_logic lab=a_n1}
C {lab_pin.sym} 760 900 0 0 {name=l94 sig_type=std_logic lab=a_n1}
C {lab_pin.sym} 800 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 900 0 1 {name=l96 sig_type=std_logic lab=vss}
T {long mirror load} 730 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MA4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l97 sig_type=std_logic lab=a_o1}
C {lab_pin.sym} 1020 900 0 0 {name=l98 sig_type=std_logic lab=a_n1}
C {lab_pin.sym} 1060 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 900 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MA6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l101 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1280 900 0 0 {name=l102 sig_type=std_logic lab=a_o1}
C {lab_pin.sym} 1320 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l104 sig_type=std_logic lab=vss}
T {twice the load density, no
systematic offset} 1250 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MA7 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l105 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1540 900 0 0 {name=l106 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 870 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 900 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {second stage 10 uA, swings to vdd
- 0.15 V} 1510 945 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 900 0 0 {name=RAZ w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 870 0 0 {name=l109 sig_type=std_logic lab=a_o1}
C {lab_pin.sym} 1820 930 0 0 {name=l110 sig_type=std_logic lab=a_cz}
T {5 kohm nulling resistor} 1770 945 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CAC w=8e-6 l=8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l111 sig_type=std_logic lab=a_cz}
C {lab_pin.sym} 0 1150 0 0 {name=l112 sig_type=std_logic lab=ga}
T {96 fF, crossover 15 to 70 MHz, 62
degrees or more} -50 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=MOA w=10u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 1120 0 0 {name=l114 sig_type=std_logic lab=ga}
C {lab_pin.sym} 280 1150 0 1 {name=l115 sig_type=std_logic lab=xa}
C {lab_pin.sym} 280 1120 0 1 {name=l116 sig_type=std_logic lab=vss}
T {10u/0.2u keeps the gate below vdd
- 0.15 V at 280 uA and ss_cold,
adds 7 fF to the output} 210 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1120 0 0 {name=RSA w=2e-6 l=3.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1090 0 0 {name=l117 sig_type=std_logic lab=xa}
C {lab_pin.sym} 520 1150 0 0 {name=l118 sig_type=std_logic lab=vss}
T {rppd like the converter load, LSB
= 2 span Rload / (64 Rs)} 470 1165 0 0 0.15 0.15 {}
T {TRANSCONDUCTOR INTO OUTP, COMPLEMENT LADDER} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MBT w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l119 sig_type=std_logic lab=b_tail}
C {lab_pin.sym} -20 1400 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1370 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {tail 10 uA} -50 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MB1 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 1 {name=l123 sig_type=std_logic lab=b_n1}
C {lab_pin.sym} 240 1400 0 0 {name=l124 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 1370 0 1 {name=l125 sig_type=std_logic lab=b_tail}
C {lab_pin.sym} 280 1400 0 1 {name=l126 sig_type=std_logic lab=b_tail}
T {wider than its partner for a 15 mV
pedestal, both sides conduct at
codes 0 and 63} 210 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MB2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l127 sig_type=std_logic lab=b_o1}
C {lab_pin.sym} 500 1400 0 0 {name=l128 sig_type=std_logic lab=vb}
C {lab_pin.sym} 540 1370 0 1 {name=l129 sig_type=std_logic lab=b_tail}
C {lab_pin.sym} 540 1400 0 1 {name=l130 sig_type=std_logic lab=b_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MB3 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l131 sig_type=std_logic lab=b_n1}
C {lab_pin.sym} 760 1400 0 0 {name=l132 sig_type=std_logic lab=b_n1}
C {lab_pin.sym} 800 1430 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1400 0 1 {name=l134 sig_type=std_logic lab=vss}
T {long mirror load} 730 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MB4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l135 sig_type=std_logic lab=b_o1}
C {lab_pin.sym} 1020 1400 0 0 {name=l136 sig_type=std_logic lab=b_n1}
C {lab_pin.sym} 1060 1430 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MB6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l139 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 1400 0 0 {name=l140 sig_type=std_logic lab=b_o1}
C {lab_pin.sym} 1320 1430 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l142 sig_type=std_logic lab=vss}
T {twice the load density, no
systematic offset} 1250 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MB7 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l143 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1540 1400 0 0 {name=l144 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 1370 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {second stage 10 uA, swings to vdd
- 0.15 V} 1510 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 1400 0 0 {name=RBZ w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l147 sig_type=std_logic lab=b_o1}
C {lab_pin.sym} 1820 1430 0 0 {name=l148 sig_type=std_logic lab=b_cz}
T {5 kohm nulling resistor} 1770 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=CBC w=8e-6 l=8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1590 0 0 {name=l149 sig_type=std_logic lab=b_cz}
C {lab_pin.sym} 0 1650 0 0 {name=l150 sig_type=std_logic lab=gb}
T {96 fF, crossover 15 to 70 MHz, 62
degrees or more} -50 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=MOB w=10u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 1620 0 0 {name=l152 sig_type=std_logic lab=gb}
C {lab_pin.sym} 280 1650 0 1 {name=l153 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 1620 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 1620 0 0 {name=RSB w=2e-6 l=3.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1590 0 0 {name=l155 sig_type=std_logic lab=xb}
C {lab_pin.sym} 520 1650 0 0 {name=l156 sig_type=std_logic lab=vss}
T {SWITCH DRIVERS} -60 1790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MI1_0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l157 sig_type=std_logic lab=bb0}
C {lab_pin.sym} -20 1900 0 0 {name=l158 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 1870 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {input buffer} -50 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1900 0 0 {name=MI1_0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1870 0 1 {name=l161 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 240 1900 0 0 {name=l162 sig_type=std_logic lab=code0}
C {lab_pin.sym} 280 1930 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1900 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1900 0 0 {name=MI2_0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l165 sig_type=std_logic lab=b0}
C {lab_pin.sym} 500 1900 0 0 {name=l166 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 540 1870 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1900 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {the switches overlap briefly, the
search waits 20 ns} 470 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1900 0 0 {name=MI2_0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l169 sig_type=std_logic lab=b0}
C {lab_pin.sym} 760 1900 0 0 {name=l170 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 800 1930 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1900 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1900 0 0 {name=MI1_1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l173 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1020 1900 0 0 {name=l174 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1060 1870 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1900 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1900 0 0 {name=MI1_1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 1 {name=l177 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1280 1900 0 0 {name=l178 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1320 1930 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1900 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1900 0 0 {name=MI2_1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l181 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1540 1900 0 0 {name=l182 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1580 1870 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1900 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1900 0 0 {name=MI2_1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1870 0 1 {name=l185 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1800 1900 0 0 {name=l186 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1840 1930 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1900 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MI1_2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l189 sig_type=std_logic lab=bb2}
C {lab_pin.sym} -20 2120 0 0 {name=l190 sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 2090 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2120 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2120 0 0 {name=MI1_2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2090 0 1 {name=l193 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 240 2120 0 0 {name=l194 sig_type=std_logic lab=code2}
C {lab_pin.sym} 280 2150 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2120 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2120 0 0 {name=MI2_2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 1 {name=l197 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 2120 0 0 {name=l198 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 540 2090 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2120 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2120 0 0 {name=MI2_2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2090 0 1 {name=l201 sig_type=std_logic lab=b2}
C {lab_pin.sym} 760 2120 0 0 {name=l202 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 800 2150 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2120 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2120 0 0 {name=MI1_3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l205 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1020 2120 0 0 {name=l206 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1060 2090 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2120 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2120 0 0 {name=MI1_3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2090 0 1 {name=l209 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1280 2120 0 0 {name=l210 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1320 2150 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2120 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2120 0 0 {name=MI2_3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2150 0 1 {name=l213 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1540 2120 0 0 {name=l214 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1580 2090 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2120 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2120 0 0 {name=MI2_3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2090 0 1 {name=l217 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1800 2120 0 0 {name=l218 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1840 2150 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2120 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MI1_4P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l221 sig_type=std_logic lab=bb4}
C {lab_pin.sym} -20 2340 0 0 {name=l222 sig_type=std_logic lab=code4}
C {lab_pin.sym} 20 2310 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2340 0 0 {name=MI1_4N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2310 0 1 {name=l225 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 240 2340 0 0 {name=l226 sig_type=std_logic lab=code4}
C {lab_pin.sym} 280 2370 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2340 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2340 0 0 {name=MI2_4P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l229 sig_type=std_logic lab=b4}
C {lab_pin.sym} 500 2340 0 0 {name=l230 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 540 2310 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2340 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2340 0 0 {name=MI2_4N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2310 0 1 {name=l233 sig_type=std_logic lab=b4}
C {lab_pin.sym} 760 2340 0 0 {name=l234 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 800 2370 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2340 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2340 0 0 {name=MI1_5P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l237 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1020 2340 0 0 {name=l238 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1060 2310 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2340 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2340 0 0 {name=MI1_5N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2310 0 1 {name=l241 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1280 2340 0 0 {name=l242 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1320 2370 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2340 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2340 0 0 {name=MI2_5P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l245 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1540 2340 0 0 {name=l246 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1580 2310 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2340 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2340 0 0 {name=MI2_5N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2310 0 1 {name=l249 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1800 2340 0 0 {name=l250 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1840 2370 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2340 0 1 {name=l252 sig_type=std_logic lab=vss}
T {LADDER A} -60 2990 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=RAL0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l253 sig_type=std_logic lab=la0}
C {lab_pin.sym} 0 3130 0 0 {name=l254 sig_type=std_logic lab=sa0}
T {R is 20 kohm of rppd, 2R one
resistor of twice the length} -50 3145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3100 0 0 {name=MAH0 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3070 0 1 {name=l257 sig_type=std_logic lab=sa0}
C {lab_pin.sym} 500 3100 0 0 {name=l258 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 3130 0 1 {name=l259 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 540 3100 0 1 {name=l260 sig_type=std_logic lab=vss}
T {8u NMOS, on-resistance under 1% of
2R, both rails below 0.3 V} 470 3145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3100 0 0 {name=MAL0 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3070 0 1 {name=l261 sig_type=std_logic lab=sa0}
C {lab_pin.sym} 760 3100 0 0 {name=l262 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 800 3130 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 3100 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 3100 0 0 {name=RAS0 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3070 0 0 {name=l265 sig_type=std_logic lab=la0}
C {lab_pin.sym} 1040 3130 0 0 {name=l266 sig_type=std_logic lab=la1}
C {sg13g2_pr/rppd.sym} 1300 3100 0 0 {name=RAL1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 3070 0 0 {name=l267 sig_type=std_logic lab=la1}
C {lab_pin.sym} 1300 3130 0 0 {name=l268 sig_type=std_logic lab=sa1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3100 0 0 {name=MAH1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3070 0 1 {name=l271 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 1800 3100 0 0 {name=l272 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 3130 0 1 {name=l273 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1840 3100 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=MAL1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l275 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -20 3320 0 0 {name=l276 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 20 3350 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3320 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 3320 0 0 {name=RAS1 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3290 0 0 {name=l279 sig_type=std_logic lab=la1}
C {lab_pin.sym} 260 3350 0 0 {name=l280 sig_type=std_logic lab=la2}
C {sg13g2_pr/rppd.sym} 520 3320 0 0 {name=RAL2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3290 0 0 {name=l281 sig_type=std_logic lab=la2}
C {lab_pin.sym} 520 3350 0 0 {name=l282 sig_type=std_logic lab=sa2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3320 0 0 {name=MAH2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 1 {name=l285 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1020 3320 0 0 {name=l286 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1060 3350 0 1 {name=l287 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1060 3320 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3320 0 0 {name=MAL2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3290 0 1 {name=l289 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1280 3320 0 0 {name=l290 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1320 3350 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3320 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 3320 0 0 {name=RAS2 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 3290 0 0 {name=l293 sig_type=std_logic lab=la2}
C {lab_pin.sym} 1560 3350 0 0 {name=l294 sig_type=std_logic lab=la3}
C {sg13g2_pr/rppd.sym} 1820 3320 0 0 {name=RAL3 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 3290 0 0 {name=l295 sig_type=std_logic lab=la3}
C {lab_pin.sym} 1820 3350 0 0 {name=l296 sig_type=std_logic lab=sa3}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3540 0 0 {name=MAH3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3510 0 1 {name=l299 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 240 3540 0 0 {name=l300 sig_type=std_logic lab=b3}
C {lab_pin.sym} 280 3570 0 1 {name=l301 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 280 3540 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3540 0 0 {name=MAL3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3510 0 1 {name=l303 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 500 3540 0 0 {name=l304 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 540 3570 0 1 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3540 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 3540 0 0 {name=RAS3 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 3510 0 0 {name=l307 sig_type=std_logic lab=la3}
C {lab_pin.sym} 780 3570 0 0 {name=l308 sig_type=std_logic lab=la4}
C {sg13g2_pr/rppd.sym} 1040 3540 0 0 {name=RAL4 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3510 0 0 {name=l309 sig_type=std_logic lab=la4}
C {lab_pin.sym} 1040 3570 0 0 {name=l310 sig_type=std_logic lab=sa4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3540 0 0 {name=MAH4 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3510 0 1 {name=l313 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 1540 3540 0 0 {name=l314 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1580 3570 0 1 {name=l315 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1580 3540 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3540 0 0 {name=MAL4 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3510 0 1 {name=l317 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 1800 3540 0 0 {name=l318 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 1840 3570 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 3540 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 3760 0 0 {name=RAS4 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3730 0 0 {name=l321 sig_type=std_logic lab=la4}
C {lab_pin.sym} 0 3790 0 0 {name=l322 sig_type=std_logic lab=va}
C {sg13g2_pr/rppd.sym} 260 3760 0 0 {name=RAL5 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3730 0 0 {name=l323 sig_type=std_logic lab=va}
C {lab_pin.sym} 260 3790 0 0 {name=l324 sig_type=std_logic lab=sa5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3760 0 0 {name=MAH5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3730 0 1 {name=l327 sig_type=std_logic lab=sa5}
C {lab_pin.sym} 760 3760 0 0 {name=l328 sig_type=std_logic lab=b5}
C {lab_pin.sym} 800 3790 0 1 {name=l329 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 800 3760 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3760 0 0 {name=MAL5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3730 0 1 {name=l331 sig_type=std_logic lab=sa5}
C {lab_pin.sym} 1020 3760 0 0 {name=l332 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1060 3790 0 1 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3760 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 3760 0 0 {name=RAT w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 3730 0 0 {name=l335 sig_type=std_logic lab=la0}
C {lab_pin.sym} 1300 3790 0 0 {name=l336 sig_type=std_logic lab=ta}
T {termination 2R} 1250 3805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3760 0 0 {name=MATERM w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3730 0 1 {name=l339 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1800 3760 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 3790 0 1 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 3760 0 1 {name=l342 sig_type=std_logic lab=vss}
T {always on, matches the switch
resistance} 1770 3805 0 0 0.15 0.15 {}
T {LADDER B} -60 3790 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=RBL0 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l343 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 0 3930 0 0 {name=l344 sig_type=std_logic lab=sb0}
T {R is 20 kohm of rppd, 2R one
resistor of twice the length} -50 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3900 0 0 {name=MBH0 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 1 {name=l347 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 500 3900 0 0 {name=l348 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 540 3930 0 1 {name=l349 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 540 3900 0 1 {name=l350 sig_type=std_logic lab=vss}
T {8u NMOS, on-resistance under 1% of
2R, both rails below 0.3 V} 470 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3900 0 0 {name=MBL0 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3870 0 1 {name=l351 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 760 3900 0 0 {name=l352 sig_type=std_logic lab=b0}
C {lab_pin.sym} 800 3930 0 1 {name=l353 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 3900 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 3900 0 0 {name=RBS0 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3870 0 0 {name=l355 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 1040 3930 0 0 {name=l356 sig_type=std_logic lab=lb1}
C {sg13g2_pr/rppd.sym} 1300 3900 0 0 {name=RBL1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 3870 0 0 {name=l357 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 1300 3930 0 0 {name=l358 sig_type=std_logic lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3900 0 0 {name=MBH1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3870 0 1 {name=l361 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1800 3900 0 0 {name=l362 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1840 3930 0 1 {name=l363 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1840 3900 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4120 0 0 {name=MBL1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4090 0 1 {name=l365 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -20 4120 0 0 {name=l366 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 4150 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4120 0 1 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 4120 0 0 {name=RBS1 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 4090 0 0 {name=l369 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 260 4150 0 0 {name=l370 sig_type=std_logic lab=lb2}
C {sg13g2_pr/rppd.sym} 520 4120 0 0 {name=RBL2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4090 0 0 {name=l371 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 520 4150 0 0 {name=l372 sig_type=std_logic lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4120 0 0 {name=MBH2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4090 0 1 {name=l375 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1020 4120 0 0 {name=l376 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1060 4150 0 1 {name=l377 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1060 4120 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4120 0 0 {name=MBL2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4090 0 1 {name=l379 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1280 4120 0 0 {name=l380 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 4150 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 4120 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 4120 0 0 {name=RBS2 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 4090 0 0 {name=l383 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 1560 4150 0 0 {name=l384 sig_type=std_logic lab=lb3}
C {sg13g2_pr/rppd.sym} 1820 4120 0 0 {name=RBL3 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 4090 0 0 {name=l385 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 1820 4150 0 0 {name=l386 sig_type=std_logic lab=sb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4340 0 0 {name=MBH3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4310 0 1 {name=l389 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 240 4340 0 0 {name=l390 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 280 4370 0 1 {name=l391 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 280 4340 0 1 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4340 0 0 {name=MBL3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4310 0 1 {name=l393 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 500 4340 0 0 {name=l394 sig_type=std_logic lab=b3}
C {lab_pin.sym} 540 4370 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4340 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 4340 0 0 {name=RBS3 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 4310 0 0 {name=l397 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 780 4370 0 0 {name=l398 sig_type=std_logic lab=lb4}
C {sg13g2_pr/rppd.sym} 1040 4340 0 0 {name=RBL4 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 4310 0 0 {name=l399 sig_type=std_logic lab=lb4}
C {lab_pin.sym} 1040 4370 0 0 {name=l400 sig_type=std_logic lab=sb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4340 0 0 {name=MBH4 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4310 0 1 {name=l403 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1540 4340 0 0 {name=l404 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 1580 4370 0 1 {name=l405 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1580 4340 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4340 0 0 {name=MBL4 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4310 0 1 {name=l407 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1800 4340 0 0 {name=l408 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1840 4370 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 4340 0 1 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 4560 0 0 {name=RBS4 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4530 0 0 {name=l411 sig_type=std_logic lab=lb4}
C {lab_pin.sym} 0 4590 0 0 {name=l412 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} 260 4560 0 0 {name=RBL5 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 4530 0 0 {name=l413 sig_type=std_logic lab=vb}
C {lab_pin.sym} 260 4590 0 0 {name=l414 sig_type=std_logic lab=sb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4560 0 0 {name=MBH5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4530 0 1 {name=l417 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 760 4560 0 0 {name=l418 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 800 4590 0 1 {name=l419 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 800 4560 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4560 0 0 {name=MBL5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4530 0 1 {name=l421 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 1020 4560 0 0 {name=l422 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1060 4590 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 4560 0 1 {name=l424 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 4560 0 0 {name=RBT w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 4530 0 0 {name=l425 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 1300 4590 0 0 {name=l426 sig_type=std_logic lab=tb}
T {termination 2R} 1250 4605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4560 0 0 {name=MBTERM w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4530 0 1 {name=l429 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1800 4560 0 0 {name=l430 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1840 4590 0 1 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 4560 0 1 {name=l432 sig_type=std_logic lab=vss}
T {switched termination, the half-LSB bit} 1770 4605 0 0 0.15 0.15 {}
T {HALF-LSB BIT} -60 4790 0 0 0.4 0.4 {}
T {Before done the termination of ladder B sits at vhi and takes half an LSB
off the output, so the search ends between -1 and 0 LSB. When done rises
it drops to ground and the residual is centred within half an LSB.} -60 4960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 4560 0 0 {name=MBTH w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 4530 0 1 {name=l433 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2060 4560 0 0 {name=l434 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 2100 4590 0 1 {name=l435 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 2100 4560 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4880 0 0 {name=MID1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l437 sig_type=std_logic lab=bdb}
C {lab_pin.sym} -20 4880 0 0 {name=l438 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 4850 0 1 {name=l439 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4880 0 1 {name=l440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4880 0 0 {name=MID1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4850 0 1 {name=l441 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 240 4880 0 0 {name=l442 sig_type=std_logic lab=done}
C {lab_pin.sym} 280 4910 0 1 {name=l443 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 4880 0 1 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4880 0 0 {name=MID2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4910 0 1 {name=l445 sig_type=std_logic lab=bd}
C {lab_pin.sym} 500 4880 0 0 {name=l446 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 540 4850 0 1 {name=l447 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4880 0 1 {name=l448 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4880 0 0 {name=MID2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4850 0 1 {name=l449 sig_type=std_logic lab=bd}
C {lab_pin.sym} 760 4880 0 0 {name=l450 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 800 4910 0 1 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 4880 0 1 {name=l452 sig_type=std_logic lab=vss}
