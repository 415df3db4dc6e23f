v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RL 155 ohm: gain near 3.2 differential over single-ended.
The output pole with 50 fF, the DAC and the comparator falls to 6.7 GHz at ss_hot} 60 -300 0 0 0.3 0.3 {}
T {130 um a side at 2.1 mA, gm/Id near 11 at tt.
Narrower loads the TIA output less but takes the tail headroom at ss_cold.
Separate devices, their mismatch is the offset to trim} 60 60 0 0 0.3 0.3 {}
T {30 tail units of the bias, 4.3 mA at tt.
l = 0.5 um matches the bias unit} 60 240 0 0 0.3 0.3 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=sig}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=ref}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=nbias}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=outp}
C {iopin.sym} -200 0 0 0 {name=p7 lab=outn}
C {sg13g2_pr/rppd.sym} 40 -200 0 0 {name=RLN w=10e-6 l=5.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -170 0 0 {name=l2 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 240 -200 0 0 {name=RLP w=10e-6 l=5.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -170 0 0 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 20 0 0 {name=MSIG l=0.13u w=130u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -10 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 20 0 0 {name=l6 sig_type=std_logic lab=sig}
C {lab_pin.sym} 40 50 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 20 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 20 0 0 {name=MREF l=0.13u w=130u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -10 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 20 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 240 50 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 200 0 0 {name=MTAIL l=0.5u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 170 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 40 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 200 0 1 {name=l16 sig_type=std_logic lab=vss}
