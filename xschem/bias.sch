v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 120 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 160 0 0 {name=p5 lab=rep}
C {opin.sym} -400 200 0 0 {name=p6 lab=vbias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pd}
T {CORE} -200 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCORE1 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ncore}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=ncore}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core diode, 8/4 at 21.7 uA, long channel} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCORE2 w=8u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 340 0 2 0 {name=l6 lab=d2}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=s}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {K = 4, four units of the core diode} 420 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RCORE w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1800 30 0 0 {name=l22 lab=vss}
T {sets the constant-gm current, 5.5 kohm} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=RLEVEL1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l23 lab=a}
C {lab_pin.sym} 2160 30 0 0 {name=l24 lab=ncore}
T {lifts the amplifier inputs by 0.06 V. More leaves the input pair
in triode below 1.02 V at slow transistors, fast passives and 85 C} 2220 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RLEVEL2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l25 lab=b}
C {lab_pin.sym} 2520 30 0 0 {name=l26 lab=d2}
T {same lift in the K branch} 2580 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MCORE3 w=40u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=a}
C {lab_pin.sym} -20 260 2 0 {name=l28 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l30 lab=vdd}
T {mirror at equal drains, 2u long for low noise} 60 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MCORE4 w=40u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l31 lab=b}
C {lab_pin.sym} 340 260 2 0 {name=l32 lab=pg}
C {lab_pin.sym} 380 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l34 lab=vdd}
T {mirror, drains held equal by the amplifier} 420 200 0 0 0.15 0.15 {}
T {CORE AMPLIFIER} -200 560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MAMP1TAIL w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l35 lab=t1}
C {lab_pin.sym} -20 680 2 0 {name=l36 lab=ncore}
C {lab_pin.sym} 20 710 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l38 lab=vss}
T {tail, one core unit} 60 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 680 0 0 {name=MAMP1INB w=16u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l39 lab=da1}
C {lab_pin.sym} 340 680 2 0 {name=l40 lab=b}
C {lab_pin.sym} 380 710 0 0 {name=l41 lab=t1}
C {lab_pin.sym} 380 680 0 0 {name=l42 lab=vss}
T {input, wide for loop gain} 420 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 680 0 0 {name=MAMP1INA w=16u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 700 680 2 0 {name=l44 lab=a}
C {lab_pin.sym} 740 710 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 740 680 0 0 {name=l46 lab=vss}
T {input, wide for loop gain} 780 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 680 0 0 {name=MAMP1LOADD w=20.0u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 710 0 0 {name=l47 lab=da1}
C {lab_pin.sym} 1060 680 2 0 {name=l48 lab=da1}
C {lab_pin.sym} 1100 650 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1100 680 0 0 {name=l50 lab=vdd}
T {half mirror unit, same density as MCORE3} 1140 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 680 0 0 {name=MAMP1LOAD w=20.0u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 710 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 1420 680 2 0 {name=l52 lab=da1}
C {lab_pin.sym} 1460 650 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1460 680 0 0 {name=l54 lab=vdd}
T {half mirror unit, same density as MCORE3} 1500 620 0 0 0.15 0.15 {}
T {START-UP} -200 980 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MSTARTPU w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l55 lab=su}
C {lab_pin.sym} -20 1100 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l58 lab=vdd}
T {weak pull-up, 0.2 to 1 uA} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MSTARTSENSE w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l59 lab=su}
C {lab_pin.sym} 340 1100 2 0 {name=l60 lab=ncore}
C {lab_pin.sym} 380 1130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l62 lab=vss}
T {pulls su low once the core runs} 420 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MSTART w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 700 1100 2 0 {name=l64 lab=su}
C {lab_pin.sym} 740 1130 0 0 {name=l65 lab=se}
C {lab_pin.sym} 740 1100 0 0 {name=l66 lab=vss}
T {pulls pg low while the core is off} 780 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1100 0 0 {name=MREPSTARTPU w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1130 0 0 {name=l67 lab=sr}
C {lab_pin.sym} 1060 1100 2 0 {name=l68 lab=vss}
C {lab_pin.sym} 1100 1070 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1100 1100 0 0 {name=l70 lab=vdd}
T {weak pull-up} 1140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=MREPSTARTSENSE w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l71 lab=sr}
C {lab_pin.sym} 1420 1100 2 0 {name=l72 lab=rep}
C {lab_pin.sym} 1460 1130 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l74 lab=vss}
T {pulls sr low once rep reaches a Vbe} 1500 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MREPSTART w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l75 lab=g}
C {lab_pin.sym} 1780 1100 2 0 {name=l76 lab=sr}
C {lab_pin.sym} 1820 1130 0 0 {name=l77 lab=sre}
C {lab_pin.sym} 1820 1100 0 0 {name=l78 lab=vss}
T {pulls g and its 10 pF low while rep is low, also charges the filter fast.
4u keeps the start-up within 0.34 us at ss_cold; 1u gave 0.51 us} 1860 1040 0 0 0.15 0.15 {}
T {NBIAS} -200 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MNBIASFEED w=40u l=2u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l79 lab=c}
C {lab_pin.sym} -20 1520 2 0 {name=l80 lab=pg}
C {lab_pin.sym} 20 1490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1520 0 0 {name=l82 lab=vdd}
T {4 mirror units, 86.8 uA at tt} 60 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 1520 0 0 {name=RNBIAS w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1490 0 0 {name=l95 lab=c}
C {lab_pin.sym} 1440 1550 0 0 {name=l96 lab=nbias}
T {RLEVEL1 / 4, drain of MNBIASFEED near node a} 1500 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1520 0 0 {name=MNBIAS w=1u l=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1490 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1780 1520 2 0 {name=l98 lab=nbias}
C {lab_pin.sym} 1820 1550 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1520 0 0 {name=l100 lab=vss}
T {8 units of the consumers' 1u/0.5u device} 1860 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1780 0 0 {name=CNBIAS model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 0 {name=l129 lab=nbias}
C {lab_pin.sym} 1800 1810 0 0 {name=l130 lab=vss}
T {2.4 pF, quiet gate node} 1860 1720 0 0 0.15 0.15 {}
T {PBIAS} -200 2080 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MPBIASFEED w=8.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l131 lab=dpb}
C {lab_pin.sym} -20 2200 2 0 {name=l132 lab=ncore}
C {lab_pin.sym} 20 2230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l134 lab=vss}
T {core copy scaled to 20 uA} 60 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2200 0 0 {name=MPBIASCASC w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2170 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 340 2200 2 0 {name=l136 lab=a}
C {lab_pin.sym} 380 2230 0 0 {name=l137 lab=dpb}
C {lab_pin.sym} 380 2200 0 0 {name=l138 lab=vss}
T {cascode, gate on node a} 420 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=MPBIAS w=4u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 700 2200 2 0 {name=l140 lab=pbias}
C {lab_pin.sym} 740 2170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 740 2200 0 0 {name=l142 lab=vdd}
T {PMOS unit 4u/0.5u, 10 uA at tt} 780 2140 0 0 0.15 0.15 {}
T {REPLICA FEED} -200 2500 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=MREP w=30u l=1u ng=6 m=22 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 0 {name=l147 lab=rep}
C {lab_pin.sym} -20 2620 2 0 {name=l148 lab=g}
C {lab_pin.sym} 20 2590 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 20 2620 0 0 {name=l150 lab=vdd}
T {22 units of twice the reference width, 0.5 mA at tt, wide for 0.2 V of headroom} 60 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3140 0 0 {name=MREPREF w=15u l=1u ng=3 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 3170 0 0 {name=l235 lab=y}
C {lab_pin.sym} 2140 3140 2 0 {name=l236 lab=g}
C {lab_pin.sym} 2180 3110 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2180 3140 0 0 {name=l238 lab=vdd}
T {2 units, drain held at rep} 2220 3080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MREPSINK w=2.2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l243 lab=y}
C {lab_pin.sym} -20 3400 2 0 {name=l244 lab=ncore}
C {lab_pin.sym} 20 3430 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l246 lab=vss}
T {0.28 of a core unit, the PTAT part of the feed} 60 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2880 3400 0 0 {name=RY w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 3370 0 0 {name=l271 lab=y}
C {lab_pin.sym} 2880 3430 0 0 {name=l272 lab=vss}
T {47 kohm. y sits at the replica's Vbe, so RY adds a falling current
that cancels the rise of the core's share, and Ic0 stays flat over temperature} 2940 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3400 0 0 {name=MAMP2TAIL w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3370 0 0 {name=l247 lab=tail}
C {lab_pin.sym} 340 3400 2 0 {name=l248 lab=ncore}
C {lab_pin.sym} 380 3430 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 380 3400 0 0 {name=l250 lab=vss}
T {half core unit} 420 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3400 0 0 {name=MAMP2INY w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3370 0 0 {name=l251 lab=da}
C {lab_pin.sym} 700 3400 2 0 {name=l252 lab=y}
C {lab_pin.sym} 740 3430 0 0 {name=l253 lab=tail}
C {lab_pin.sym} 740 3400 0 0 {name=l254 lab=vss}
T {long inputs keep the tail low} 780 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3400 0 0 {name=MAMP2INREP w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3370 0 0 {name=l255 lab=g}
C {lab_pin.sym} 1060 3400 2 0 {name=l256 lab=rep}
C {lab_pin.sym} 1100 3430 0 0 {name=l257 lab=tail}
C {lab_pin.sym} 1100 3400 0 0 {name=l258 lab=vss}
T {long inputs keep the tail low} 1140 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3400 0 0 {name=MAMP2LOADD w=7.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3430 0 0 {name=l259 lab=da}
C {lab_pin.sym} 1420 3400 2 0 {name=l260 lab=da}
C {lab_pin.sym} 1460 3370 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1460 3400 0 0 {name=l262 lab=vdd}
T {half MREP unit, same density} 1500 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3400 0 0 {name=MAMP2LOAD w=7.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3430 0 0 {name=l263 lab=g}
C {lab_pin.sym} 1780 3400 2 0 {name=l264 lab=da}
C {lab_pin.sym} 1820 3370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1820 3400 0 0 {name=l266 lab=vdd}
T {half MREP unit, same density} 1860 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 3400 0 0 {name=RZERO w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 3370 0 0 {name=l267 lab=y}
C {lab_pin.sym} 2160 3430 0 0 {name=l268 lab=yz}
T {nulling resistor, 2.6 kohm} 2220 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2520 3400 0 0 {name=CMILLER model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 3370 0 0 {name=l269 lab=g}
C {lab_pin.sym} 2520 3430 0 0 {name=l270 lab=yz}
T {Miller cap, 2.4 pF} 2580 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2880 3640 0 0 {name=CGATE model=cap_cmim w=40.8e-6 l=40.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2880 3610 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 2880 3670 0 0 {name=l1002 lab=g}
T {10 pF holds g to vdd above the replica loop's bandwidth, so that
the replica current, and with it Ic0, does not follow supply ripple near 5 MHz} 2940 3580 0 0 0.15 0.15 {}
T {BASE-BIAS FILTER} -200 3700 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 3820 0 0 {name=RFILTER w=2e-6 l=5.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3790 0 0 {name=l271 lab=rep}
C {lab_pin.sym} 0 3850 0 0 {name=l272 lab=vbias}
T {720 ohm} 60 3760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 3820 0 0 {name=CFILTER model=cap_cmim w=52e-6 l=52e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 360 3790 0 0 {name=l273 lab=vbias}
C {lab_pin.sym} 360 3850 0 0 {name=l274 lab=vss}
T {48.7 pF, corner 4.4 MHz at tt} 420 3760 0 0 0.15 0.15 {}
T {POWER-DOWN} -200 4100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4220 0 0 {name=MPDINVP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4250 0 0 {name=l_mpdinvp_d lab=pdb}
C {lab_pin.sym} -20 4220 2 0 {name=l_mpdinvp_g lab=pd}
C {lab_pin.sym} 20 4190 0 0 {name=l_mpdinvp_s lab=vdd}
C {lab_pin.sym} 20 4220 0 0 {name=l_mpdinvp_b lab=vdd}
T {pd inverted inside the cell, smallest inverter} 60 4160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4220 0 0 {name=MPDINVN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4190 0 0 {name=l_mpdinvn_d lab=pdb}
C {lab_pin.sym} 340 4220 2 0 {name=l_mpdinvn_g lab=pd}
C {lab_pin.sym} 380 4250 0 0 {name=l_mpdinvn_s lab=vss}
C {lab_pin.sym} 380 4220 0 0 {name=l_mpdinvn_b lab=vss}
T {pd inverted inside the cell, smallest inverter} 420 4160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4220 0 0 {name=MCOREOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4250 0 0 {name=l_mcoreoff_d lab=pg}
C {lab_pin.sym} 700 4220 2 0 {name=l_mcoreoff_g lab=pdb}
C {lab_pin.sym} 740 4190 0 0 {name=l_mcoreoff_s lab=vdd}
C {lab_pin.sym} 740 4220 0 0 {name=l_mcoreoff_b lab=vdd}
T {turns the core mirrors off. Small, since the amplifier's
tail goes off with ncore} 780 4160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4220 0 0 {name=MCOREHOLD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4190 0 0 {name=l_mcorehold_d lab=ncore}
C {lab_pin.sym} 1060 4220 2 0 {name=l_mcorehold_g lab=pd}
C {lab_pin.sym} 1100 4250 0 0 {name=l_mcorehold_s lab=vss}
C {lab_pin.sym} 1100 4220 0 0 {name=l_mcorehold_b lab=vss}
T {holds the core and every ncore copy off. Small,
only leakage to sink once the mirrors are off} 1140 4160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4220 0 0 {name=MSTARTENABLE w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 4190 0 0 {name=l_mstartenable_d lab=se}
C {lab_pin.sym} 1420 4220 2 0 {name=l_mstartenable_g lab=pdb}
C {lab_pin.sym} 1460 4250 0 0 {name=l_mstartenable_s lab=vss}
C {lab_pin.sym} 1460 4220 0 0 {name=l_mstartenable_b lab=vss}
T {start-up off in power-down, so it cannot fight MCOREOFF.
su stays high, and the start-up acts as soon as pd falls.
Twice MSTART's width, so that it adds little to the pull-down} 1500 4160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4520 0 0 {name=MREPOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4550 0 0 {name=l_mrepoff_d lab=g}
C {lab_pin.sym} -20 4520 2 0 {name=l_mrepoff_g lab=pdb}
C {lab_pin.sym} 20 4490 0 0 {name=l_mrepoff_s lab=vdd}
C {lab_pin.sym} 20 4520 0 0 {name=l_mrepoff_b lab=vdd}
T {turns the replica feed off, Ic0 goes to zero.
Wider than MCOREOFF for the 12 pF on g} 60 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4520 0 0 {name=MREPSTARTENABLE w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4490 0 0 {name=l_mrepstartenable_d lab=sre}
C {lab_pin.sym} 340 4520 2 0 {name=l_mrepstartenable_g lab=pdb}
C {lab_pin.sym} 380 4550 0 0 {name=l_mrepstartenable_s lab=vss}
C {lab_pin.sym} 380 4520 0 0 {name=l_mrepstartenable_b lab=vss}
T {replica start-up off in power-down, acts as soon as pd falls.
2u at 0.13 um, well over MREPSTART's 4u at 0.5 um} 420 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4520 0 0 {name=MNBIASOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4490 0 0 {name=l_mnbiasoff_d lab=nbias}
C {lab_pin.sym} 700 4520 2 0 {name=l_mnbiasoff_g lab=pd}
C {lab_pin.sym} 740 4550 0 0 {name=l_mnbiasoff_s lab=vss}
C {lab_pin.sym} 740 4520 0 0 {name=l_mnbiasoff_b lab=vss}
T {holds nbias at vss, so the converter tail,
the DAC and the comparator are off. Sized for the
2.4 pF of CNBIAS and the tail gates} 780 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4520 0 0 {name=MREPHOLD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4490 0 0 {name=l_mrephold_d lab=rep}
C {lab_pin.sym} 1060 4520 2 0 {name=l_mrephold_g lab=pd}
C {lab_pin.sym} 1100 4550 0 0 {name=l_mrephold_s lab=vss}
C {lab_pin.sym} 1100 4520 0 0 {name=l_mrephold_b lab=vss}
T {discharges rep and the filter in power-down, so that the replica
start-up finds rep low and acts as soon as pd falls. Small, since
power-down may take a few hundred ns to discharge the 48.7 pF} 1140 4460 0 0 0.15 0.15 {}
