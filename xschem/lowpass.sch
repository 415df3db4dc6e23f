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
C {sg13g2_pr/cap_cmim.sym} 160 -60 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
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
