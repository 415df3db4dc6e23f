v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RD 68 ohm plus the switch, 72 ohm at tt: 2.1 mA in M1 at ss_hot for a loop gain near 1.5.
A larger RD starves M1 at 1.08 V and gives back the gain in bandwidth} 60 -260 0 0 0.3 0.3 {}
T {Power-down switch, 4 ohm at tt and 6 ohm at ss_hot, taken out of RD so that the headroom stays.
It sits at the supply end, where its drain capacitance loads no signal node} 60 -400 0 0 0.3 0.3 {}
T {RF 222 ohm in two parts, Z_T near 130 ohm at tt.
Carries 2 Ic0 = 1 mA, so the output sits 0.22 V above the input} 260 -120 0 0 0.3 0.3 {}
T {The tap at 0.59 of RF from the output carries the output's share of supply ripple,
and near no signal where Z_T is 0.59 RF. The low-pass returns its capacitor there} 460 -120 0 0 0.3 0.3 {}
T {The loop closes outside the cell (fb to in) so that a stability probe can break it
} 260 120 0 0 0.3 0.3 {}
T {100 um at 2.1 mA keeps the collector node near 0.65 V at ss_cold.
Wider gains gm but its gate and Miller capacitance cost more bandwidth} 60 60 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=fb}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=pd}
C {iopin.sym} -200 0 0 0 {name=p7 lab=tap}
C {sg13g2_pr/rppd.sym} 40 -180 0 0 {name=RD w=10e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -210 0 0 {name=l1 sig_type=std_logic lab=switched}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -320 0 0 {name=MSWITCH l=0.13u w=500u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -290 0 1 {name=l9 sig_type=std_logic lab=switched}
C {lab_pin.sym} 0 -320 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 40 -350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -150 0 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 240 -80 0 0 {name=RF1 w=5e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -110 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 -50 0 0 {name=l4 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 380 -80 0 0 {name=RF2 w=5e-6 l=1.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -110 0 0 {name=l13 sig_type=std_logic lab=tap}
C {lab_pin.sym} 380 -50 0 0 {name=l14 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 20 0 0 {name=M1 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -10 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 20 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 50 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 20 0 1 {name=l8 sig_type=std_logic lab=vss}
