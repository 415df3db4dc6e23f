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
C {ipin.sym} -400 360 0 0 {name=p_done lab=done}
C {iopin.sym} -400 400 0 0 {name=p_outp lab=outp}
C {iopin.sym} -400 440 0 0 {name=p_outn lab=outn}
T {BIAS FEED} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFEEDN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nbias unit, 10 uA at tt} -50 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MFEEDP w=4u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS diode, two 4u/1u units
for saturation at 0.3 V} 210 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MSPANP w=4u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {one nbias unit into the replica} 470 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MVBEP w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2.5 nbias units, so the diode keeps
more than half after RVBE's share} 730 45 0 0 0.15 0.15 {}
T {SPAN} -60 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREPLICA w=16u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=span}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two leg units near the legs' density,
so the leg sources sit at the span} -50 345 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 300 0 0 {name=QVBE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 270 0 1 {name=l21 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 240 300 0 0 {name=l22 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 280 330 0 1 {name=l23 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 280 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {one unit as a diode,
the CTAT part of the span} 210 345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RVBE w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l25 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 520 330 0 0 {name=l26 sig_type=std_logic lab=span}
T {46 kohm, weighs Vbe
into the span} 470 345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 300 0 0 {name=RSPAN w=1e-6 l=6.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 270 0 0 {name=l27 sig_type=std_logic lab=span}
C {lab_pin.sym} 780 330 0 0 {name=l28 sig_type=std_logic lab=span_low}
T {1.8 kohm rppd} 730 345 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 300 0 0 {name=RSPANH w=1e-6 l=3.67e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l29 sig_type=std_logic lab=span_low}
C {lab_pin.sym} 1040 330 0 0 {name=l30 sig_type=std_logic lab=bottom}
T {5.5 kohm rhigh} 990 345 0 0 0.15 0.15 {}
T {The span is about 0.18 V, the feed current through RSPAN and RSPANH plus a share of Vbe through RVBE.
Across the ladder's R it sets the full scale, so the range is the span times a ratio of rppd resistors.
With an all-rppd span resistor the feed's process spread gave an LSB of 1.47 mV at ss_cold and 1.71 mV at ff_hot.
rhigh is high at the slow corner and in the cold, where the feed is low. With three quarters of rhigh the LSB is 1.47 to 1.55 mV.} -60 400 0 0 0.15 0.15 {}
T {POWER-DOWN} 1340 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MALIVEP w=4u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l31 sig_type=std_logic lab=alive}
C {lab_pin.sym} 1380 300 0 0 {name=l32 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {two feed units pull alive
to vdd while nbias is up} 1350 345 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1660 300 0 0 {name=RALIVE w=0.5e-6 l=147e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 270 0 0 {name=l35 sig_type=std_logic lab=alive}
C {lab_pin.sym} 1660 330 0 0 {name=l36 sig_type=std_logic lab=vss}
T {400 kohm rhigh} 1610 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 300 0 0 {name=MBOTTOM w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l37 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1900 300 0 0 {name=l38 sig_type=std_logic lab=alive}
C {lab_pin.sym} 1940 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {return of the ladder and the span,
6 to 9 mV at full current, which
the shared return cancels} 1870 345 0 0 0.15 0.15 {}
T {With nbias at vss the feed stops, alive falls and MBOTTOM opens, so the leg sources float up.
With the return on vss the legs leaked 15.6 uA at ff_hot, with it open the DAC draws 0.13 uA.} 1340 400 0 0 0.15 0.15 {}
T {LEG DEVICES} -60 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MLEG5 w=16u l=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l41 sig_type=std_logic lab=drain5}
C {lab_pin.sym} -20 650 0 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 680 0 1 {name=l43 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 20 650 0 1 {name=l44 sig_type=std_logic lab=vss}
T {16u/2u units at one density, 32 for bit 5
down to one for bit 0. 32 um2 a unit keeps
the leg sources within 0.7 mV (one sigma,
from the kit's 3.9 mV um)} -50 695 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 650 0 0 {name=MLEG4 w=16u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 620 0 1 {name=l45 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 240 650 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 680 0 1 {name=l47 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 280 650 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 650 0 0 {name=MLEG3 w=16u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 620 0 1 {name=l49 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 500 650 0 0 {name=l50 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 680 0 1 {name=l51 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 540 650 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 650 0 0 {name=MLEG2 w=16u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 620 0 1 {name=l53 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 760 650 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 680 0 1 {name=l55 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 800 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 650 0 0 {name=MLEG1 w=16u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 620 0 1 {name=l57 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1020 650 0 0 {name=l58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 680 0 1 {name=l59 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1060 650 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=MLEG0 w=16u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l61 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 1280 650 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 680 0 1 {name=l63 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 1320 650 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 650 0 0 {name=MLEGT w=16u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 620 0 1 {name=l65 sig_type=std_logic lab=drain_termination}
C {lab_pin.sym} 1540 650 0 0 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 680 0 1 {name=l67 sig_type=std_logic lab=leg_termination}
C {lab_pin.sym} 1580 650 0 1 {name=l68 sig_type=std_logic lab=vss}
T {termination, one unit} 1510 695 0 0 0.15 0.15 {}
T {LADDER} -60 840 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=RLEG5 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 920 0 0 {name=l69 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 0 980 0 0 {name=l70 sig_type=std_logic lab=bottom}
T {2R, one resistor of twice the length
plus 0.27 um for the contacts} -50 995 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 950 0 0 {name=RSERIES4 w=4e-6 l=7.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 920 0 0 {name=l71 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 260 980 0 0 {name=l72 sig_type=std_logic lab=node4}
T {R, 480 ohm of rppd 4u wide} 210 995 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 950 0 0 {name=RLEG4 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 920 0 0 {name=l73 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 520 980 0 0 {name=l74 sig_type=std_logic lab=node4}
C {sg13g2_pr/rppd.sym} 780 950 0 0 {name=RSERIES3 w=4e-6 l=7.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 920 0 0 {name=l75 sig_type=std_logic lab=node4}
C {lab_pin.sym} 780 980 0 0 {name=l76 sig_type=std_logic lab=node3}
C {sg13g2_pr/rppd.sym} 1040 950 0 0 {name=RLEG3 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 920 0 0 {name=l77 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1040 980 0 0 {name=l78 sig_type=std_logic lab=node3}
C {sg13g2_pr/rppd.sym} 1300 950 0 0 {name=RSERIES2 w=4e-6 l=7.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 920 0 0 {name=l79 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1300 980 0 0 {name=l80 sig_type=std_logic lab=node2}
C {sg13g2_pr/rppd.sym} 1560 950 0 0 {name=RLEG2 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 920 0 0 {name=l81 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1560 980 0 0 {name=l82 sig_type=std_logic lab=node2}
C {sg13g2_pr/rppd.sym} 1820 950 0 0 {name=RSERIES1 w=4e-6 l=7.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 920 0 0 {name=l83 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1820 980 0 0 {name=l84 sig_type=std_logic lab=node1}
C {sg13g2_pr/rppd.sym} 2080 950 0 0 {name=RLEG1 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 920 0 0 {name=l85 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 2080 980 0 0 {name=l86 sig_type=std_logic lab=node1}
C {sg13g2_pr/rppd.sym} 2340 950 0 0 {name=RSERIES0 w=4e-6 l=7.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 920 0 0 {name=l87 sig_type=std_logic lab=node1}
C {lab_pin.sym} 2340 980 0 0 {name=l88 sig_type=std_logic lab=node0}
C {sg13g2_pr/rppd.sym} 2600 950 0 0 {name=RLEG0 w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 920 0 0 {name=l89 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 2600 980 0 0 {name=l90 sig_type=std_logic lab=node0}
C {sg13g2_pr/rppd.sym} 2860 950 0 0 {name=RLEGT w=4e-6 l=14.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 920 0 0 {name=l91 sig_type=std_logic lab=leg_termination}
C {lab_pin.sym} 2860 980 0 0 {name=l92 sig_type=std_logic lab=node0}
T {termination 2R} 2810 995 0 0 0.15 0.15 {}
T {Bit 5's leg ends at vss. With every leg source at the span, the legs carry 1/2, 1/4 ... 1/64 of span/R
and the termination 1/64.} -60 1050 0 0 0.15 0.15 {}
T {SWITCHES} -60 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MTON5 w=5.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1250 0 0 {name=l94 sig_type=std_logic lab=code5_local}
C {lab_pin.sym} 20 1280 0 1 {name=l95 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 20 1250 0 1 {name=l96 sig_type=std_logic lab=vss}
T {widths follow the leg currents down to 0.3u.
5.6u for bit 5 leaves its leg 0.14 V at ss_cold.
8u gave 4.32 GHz in ac at ss_hot, 5.6u 4.43} -50 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1250 0 0 {name=MTOP5 w=5.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1220 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 1250 0 0 {name=l98 sig_type=std_logic lab=code5_bar}
C {lab_pin.sym} 280 1280 0 1 {name=l99 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 280 1250 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1250 0 0 {name=MTON4 w=2.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1220 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1250 0 0 {name=l102 sig_type=std_logic lab=code4_local}
C {lab_pin.sym} 540 1280 0 1 {name=l103 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 540 1250 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1250 0 0 {name=MTOP4 w=2.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1220 0 1 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 1250 0 0 {name=l106 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 800 1280 0 1 {name=l107 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 800 1250 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1250 0 0 {name=MTON3 w=1.4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1220 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 1250 0 0 {name=l110 sig_type=std_logic lab=code3_local}
C {lab_pin.sym} 1060 1280 0 1 {name=l111 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1060 1250 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1250 0 0 {name=MTOP3 w=1.4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 1 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 1250 0 0 {name=l114 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 1320 1280 0 1 {name=l115 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1320 1250 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1250 0 0 {name=MTON2 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1220 0 1 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 1250 0 0 {name=l118 sig_type=std_logic lab=code2_local}
C {lab_pin.sym} 1580 1280 0 1 {name=l119 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1580 1250 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1250 0 0 {name=MTOP2 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1220 0 1 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 1250 0 0 {name=l122 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 1840 1280 0 1 {name=l123 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1840 1250 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1250 0 0 {name=MTON1 w=0.35u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 1 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2060 1250 0 0 {name=l126 sig_type=std_logic lab=code1_local}
C {lab_pin.sym} 2100 1280 0 1 {name=l127 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 2100 1250 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1250 0 0 {name=MTOP1 w=0.35u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1220 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2320 1250 0 0 {name=l130 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2360 1280 0 1 {name=l131 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 2360 1250 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1250 0 0 {name=MTON0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1220 0 1 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 1250 0 0 {name=l134 sig_type=std_logic lab=code0_local}
C {lab_pin.sym} 2620 1280 0 1 {name=l135 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 2620 1250 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1250 0 0 {name=MTOP0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1220 0 1 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2840 1250 0 0 {name=l138 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2880 1280 0 1 {name=l139 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 2880 1250 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1250 0 0 {name=MTOPT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1220 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3100 1250 0 0 {name=l142 sig_type=std_logic lab=done_bar}
C {lab_pin.sym} 3140 1280 0 1 {name=l143 sig_type=std_logic lab=drain_termination}
C {lab_pin.sym} 3140 1250 0 1 {name=l144 sig_type=std_logic lab=vss}
T {termination's half LSB to outp
before done} 3070 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1250 0 0 {name=MTOVDD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1220 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 1250 0 0 {name=l146 sig_type=std_logic lab=done_local}
C {lab_pin.sym} 3400 1280 0 1 {name=l147 sig_type=std_logic lab=drain_termination}
C {lab_pin.sym} 3400 1250 0 1 {name=l148 sig_type=std_logic lab=vss}
T {and to vdd after it} 3330 1295 0 0 0.15 0.15 {}
T {A set bit steers its leg into outn, which raises outp - outn. Code k gives (k - 32) LSB with done low,
and the termination adds half an LSB when done sends it to vdd.} -60 1340 0 0 0.15 0.15 {}
T {SWITCH DRIVERS} -60 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=MBARP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l149 sig_type=std_logic lab=code5_bar}
C {lab_pin.sym} -20 1550 0 0 {name=l150 sig_type=std_logic lab=code5}
C {lab_pin.sym} 20 1520 0 1 {name=l151 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 20 1550 0 1 {name=l152 sig_type=std_logic lab=quiet}
T {PMOS four times the NMOS, so the complement
rises early and a pair never turns off together.
Bit 4's drain dips 23 mV on a falling input at tt} -50 1595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1550 0 0 {name=MBARN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1520 0 1 {name=l153 sig_type=std_logic lab=code5_bar}
C {lab_pin.sym} 240 1550 0 0 {name=l154 sig_type=std_logic lab=code5}
C {lab_pin.sym} 280 1580 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1550 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1550 0 0 {name=MBARP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1580 0 1 {name=l157 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 500 1550 0 0 {name=l158 sig_type=std_logic lab=code4}
C {lab_pin.sym} 540 1520 0 1 {name=l159 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 540 1550 0 1 {name=l160 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1550 0 0 {name=MBARN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1520 0 1 {name=l161 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 760 1550 0 0 {name=l162 sig_type=std_logic lab=code4}
C {lab_pin.sym} 800 1580 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1550 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1550 0 0 {name=MBARP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1580 0 1 {name=l165 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 1020 1550 0 0 {name=l166 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1060 1520 0 1 {name=l167 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1060 1550 0 1 {name=l168 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1550 0 0 {name=MBARN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1520 0 1 {name=l169 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 1280 1550 0 0 {name=l170 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1320 1580 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1550 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1550 0 0 {name=MBARP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1580 0 1 {name=l173 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 1540 1550 0 0 {name=l174 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1580 1520 0 1 {name=l175 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1580 1550 0 1 {name=l176 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1550 0 0 {name=MBARN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1520 0 1 {name=l177 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 1800 1550 0 0 {name=l178 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1840 1580 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1550 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1550 0 0 {name=MBARP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1580 0 1 {name=l181 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2060 1550 0 0 {name=l182 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2100 1520 0 1 {name=l183 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 2100 1550 0 1 {name=l184 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1550 0 0 {name=MBARN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1520 0 1 {name=l185 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2320 1550 0 0 {name=l186 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2360 1580 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1550 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1550 0 0 {name=MBARP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1580 0 1 {name=l189 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2580 1550 0 0 {name=l190 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2620 1520 0 1 {name=l191 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 2620 1550 0 1 {name=l192 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1550 0 0 {name=MBARN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1520 0 1 {name=l193 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2840 1550 0 0 {name=l194 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2880 1580 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1550 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1550 0 0 {name=MBARPDONE w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1580 0 1 {name=l197 sig_type=std_logic lab=done_bar}
C {lab_pin.sym} 3100 1550 0 0 {name=l198 sig_type=std_logic lab=done}
C {lab_pin.sym} 3140 1520 0 1 {name=l199 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 3140 1550 0 1 {name=l200 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1550 0 0 {name=MBARNDONE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1520 0 1 {name=l201 sig_type=std_logic lab=done_bar}
C {lab_pin.sym} 3360 1550 0 0 {name=l202 sig_type=std_logic lab=done}
C {lab_pin.sym} 3400 1580 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1550 0 1 {name=l204 sig_type=std_logic lab=vss}
T {The code and done inputs come from standard-cell buffers on vdd. Each drives an inverter on the quiet rail
for the complement, and a second one gives the switch to outn. Overlap only splits a leg between the outputs,
so a pair may conduct together.} -60 1660 0 0 0.15 0.15 {}
T {LOCAL DRIVERS} -60 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=MLOCALP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=l300 sig_type=std_logic lab=code5_local}
C {lab_pin.sym} -20 1870 0 0 {name=l301 sig_type=std_logic lab=code5_bar}
C {lab_pin.sym} 20 1840 0 1 {name=l302 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 20 1870 0 1 {name=l303 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1870 0 0 {name=MLOCALN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1840 0 1 {name=l304 sig_type=std_logic lab=code5_local}
C {lab_pin.sym} 240 1870 0 0 {name=l305 sig_type=std_logic lab=code5_bar}
C {lab_pin.sym} 280 1900 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1870 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1870 0 0 {name=MLOCALP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1900 0 1 {name=l308 sig_type=std_logic lab=code4_local}
C {lab_pin.sym} 500 1870 0 0 {name=l309 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 540 1840 0 1 {name=l310 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 540 1870 0 1 {name=l311 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1870 0 0 {name=MLOCALN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1840 0 1 {name=l312 sig_type=std_logic lab=code4_local}
C {lab_pin.sym} 760 1870 0 0 {name=l313 sig_type=std_logic lab=code4_bar}
C {lab_pin.sym} 800 1900 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1870 0 1 {name=l315 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1870 0 0 {name=MLOCALP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1900 0 1 {name=l316 sig_type=std_logic lab=code3_local}
C {lab_pin.sym} 1020 1870 0 0 {name=l317 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 1060 1840 0 1 {name=l318 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1060 1870 0 1 {name=l319 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1870 0 0 {name=MLOCALN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1840 0 1 {name=l320 sig_type=std_logic lab=code3_local}
C {lab_pin.sym} 1280 1870 0 0 {name=l321 sig_type=std_logic lab=code3_bar}
C {lab_pin.sym} 1320 1900 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1870 0 1 {name=l323 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1870 0 0 {name=MLOCALP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1900 0 1 {name=l324 sig_type=std_logic lab=code2_local}
C {lab_pin.sym} 1540 1870 0 0 {name=l325 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 1580 1840 0 1 {name=l326 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1580 1870 0 1 {name=l327 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1870 0 0 {name=MLOCALN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1840 0 1 {name=l328 sig_type=std_logic lab=code2_local}
C {lab_pin.sym} 1800 1870 0 0 {name=l329 sig_type=std_logic lab=code2_bar}
C {lab_pin.sym} 1840 1900 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1870 0 1 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1870 0 0 {name=MLOCALP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1900 0 1 {name=l332 sig_type=std_logic lab=code1_local}
C {lab_pin.sym} 2060 1870 0 0 {name=l333 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2100 1840 0 1 {name=l334 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 2100 1870 0 1 {name=l335 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1870 0 0 {name=MLOCALN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1840 0 1 {name=l336 sig_type=std_logic lab=code1_local}
C {lab_pin.sym} 2320 1870 0 0 {name=l337 sig_type=std_logic lab=code1_bar}
C {lab_pin.sym} 2360 1900 0 1 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1870 0 1 {name=l339 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1870 0 0 {name=MLOCALP0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1900 0 1 {name=l340 sig_type=std_logic lab=code0_local}
C {lab_pin.sym} 2580 1870 0 0 {name=l341 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2620 1840 0 1 {name=l342 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 2620 1870 0 1 {name=l343 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1870 0 0 {name=MLOCALN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1840 0 1 {name=l344 sig_type=std_logic lab=code0_local}
C {lab_pin.sym} 2840 1870 0 0 {name=l345 sig_type=std_logic lab=code0_bar}
C {lab_pin.sym} 2880 1900 0 1 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1870 0 1 {name=l347 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1870 0 0 {name=MLOCALPDONE w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1900 0 1 {name=l348 sig_type=std_logic lab=done_local}
C {lab_pin.sym} 3100 1870 0 0 {name=l349 sig_type=std_logic lab=done_bar}
C {lab_pin.sym} 3140 1840 0 1 {name=l350 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 3140 1870 0 1 {name=l351 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1870 0 0 {name=MLOCALNDONE w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1840 0 1 {name=l352 sig_type=std_logic lab=done_local}
C {lab_pin.sym} 3360 1870 0 0 {name=l353 sig_type=std_logic lab=done_bar}
C {lab_pin.sym} 3400 1900 0 1 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1870 0 1 {name=l355 sig_type=std_logic lab=vss}
T {Strong pull-up, so a switch to outn turns on while its complement is still falling.} -50 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3700 1870 0 0 {name=RQUIET w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 1840 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 1900 0 0 {name=l357 sig_type=std_logic lab=quiet}
C {sg13g2_pr/cap_cmim.sym} 3960 1870 0 0 {name=CQUIET model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 1840 0 0 {name=l358 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 3960 1900 0 0 {name=l359 sig_type=std_logic lab=vss}
T {10 kohm and 1.35 pF, 12 MHz. The switch gates sit on cascode sources that carry the legs' drain capacitance,
so a gate on vdd put 0.4 of the supply ripple on an output at 1 GHz. The drivers draw no static current} 3640 1915 0 0 0.15 0.15 {}
