v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 kohm and 8 pF, 10 MHz at tt.
rhigh -25% with MIM -10% gives 14.8 MHz, +25% with +10% gives 7.3 MHz} 60 -160 0 0 0.3 0.3 {}
T {8 pF keeps the feedthrough of the converter's Cgd from outp below 0.5%} 200 20 0 0 0.3 0.3 {}
T {C1 returns to the TIA's tap, which carries the TIA output's share of supply ripple
and little signal, so above the corner the reference follows the ripple and not the data} 200 80 0 0 0.3 0.3 {}
T {96 fF from outn neutralises the converter's ref input, whose gate and tail
capacitance would otherwise pull the tap towards the TIA output above 1 GHz} 360 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=return}
C {iopin.sym} -200 20 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {iopin.sym} -200 140 0 0 {name=p7 lab=acquire}
C {sg13g2_pr/rhigh.sym} 40 -60 0 0 {name=R1 w=2e-6 l=2.77e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -90 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 -30 0 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 160 -60 0 0 {name=C1 model=cap_cmim w=72.8e-6 l=72.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -90 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=return}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l5 sig_type=std_logic lab=return}
C {lab_pin.sym} 300 -30 0 0 {name=l6 sig_type=std_logic lab=outn}
T {20 fF to vdd adds the share of supply ripple that the tap loses against the
TIA output at 1 GHz, where the top level leaves the TIA device little current} 360 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 440 -60 0 0 {name=C3 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -90 0 0 {name=l7 sig_type=std_logic lab=return}
C {lab_pin.sym} 440 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Shorts R1 while acquire is high. 44 um for a fast time constant of 2.26 ns at ss_hot
and 1.26 ns at ff_cold: with the switch on, C1 sits across RF1 and settles through the
TIA, about 1.3 ns at ss_hot with no switch resistance at all.
Fingers of 5.5 um, since the kit's model gives wider ones more resistance per width.
The inner drain sits on the TIA output and the body on the reference, so that only the
smaller junction loads the TIA output} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MSWITCH l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -60 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 -90 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 -60 0 1 {name=l12 sig_type=std_logic lab=out}
T {The gate swings from vss to the TIA output, so the switch is off with acquire low
even with vdd off, and the driver draws no static current.
MRAMP opens the switch in about 0.5 ns at ss_hot, which lets little of the preamble's
ripple be held, and the release is over 2 ns after acquire falls} 560 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=MRAMP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 300 0 0 {name=l14 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 660 270 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 300 0 1 {name=l16 sig_type=std_logic lab=in}
T {MCLOSE, 2 um, brings the switch's gate within 0.08 V of vss 0.19 ns after acquire rises
at ss_hot, inside the 0.5 ns by which acquire leads the carrier} 560 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 420 0 0 {name=MCLOSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 420 0 0 {name=l18 sig_type=std_logic lab=acquire}
C {lab_pin.sym} 660 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {The dummy turns on as the switch turns off, from an inverter whose threshold sits
above the switch's, and takes back the channel charge that the switch leaves on C1.
The slow gate and the body on the reference leave more than half of it there,
so 17.5 um, within 0.03 step at every corner} 960 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MDUMMYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l21 sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 1020 300 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 270 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 300 0 1 {name=l24 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=MDUMMYN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l25 sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 1020 420 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 0 {name=MDUMMY l=0.13u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -60 0 0 {name=l30 sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 1060 -90 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 -60 0 1 {name=l32 sig_type=std_logic lab=out}
T {C1 is 72.8 um a side, about 40 fF less than 73 um at ff_hot. The switch's junction and gate
and the dummy add 57 fF there and the switch's leakage lowers R by 0.2%,
so that the fastest corner stays at 16.23 MHz against 16.24 before} 60 -420 0 0 0.3 0.3 {}
