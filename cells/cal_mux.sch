v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=IN}
C {ipin.sym} -200 160 0 0 {name=p4 lab=QP}
C {ipin.sym} -200 200 0 0 {name=p5 lab=QN}
C {ipin.sym} -200 240 0 0 {name=p6 lab=SEL}
C {opin.sym} -200 280 0 0 {name=p7 lab=OUTP}
C {opin.sym} -200 320 0 0 {name=p8 lab=OUTN}
T {Drawn by tools/mksch.py from cells/devices/cal_mux.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SELB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {select inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {select inverter} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MIPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=IP}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {I gate, NMOS carries the 0.3 to 0.45 V common mode, 4u keeps it under 10 kohm at ss 1.08 V -40 C} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MIPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=IP}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {I gate} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MINN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {I gate} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MINP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {I gate} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MQPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=QP}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Q gate} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MQPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 200 0 1 {name=l30 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 440 170 0 0 {name=l31 sig_type=std_logic lab=QP}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {Q gate} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MQNN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 200 0 1 {name=l34 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=QN}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Q gate} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MQNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 200 0 1 {name=l38 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1280 170 0 0 {name=l39 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {Q gate} 1300 245 0 0 0.2 0.2 {}
