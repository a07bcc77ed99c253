v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=D0}
C {ipin.sym} -200 120 0 0 {name=p3 lab=D1}
C {ipin.sym} -200 160 0 0 {name=p4 lab=D2}
C {ipin.sym} -200 200 0 0 {name=p5 lab=D3}
C {ipin.sym} -200 240 0 0 {name=p6 lab=D4}
C {ipin.sym} -200 280 0 0 {name=p7 lab=D5}
C {opin.sym} -200 320 0 0 {name=p8 lab=OUTP}
C {opin.sym} -200 360 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -200 400 0 0 {name=p10 lab=IB}
T {Drawn by tools/mksch.py from cells/devices/cal_dac.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=6u w=56u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {56 units for 10 uA, so a unit sinks 0.18 uA, a step of 0.125 mV at the amplifier input} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MU0 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=S0}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 unit of 1u/6u, one mismatch draw a bit} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=D0}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=S0}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bit 0 high to OUTP} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MSN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bit 0 low to OUTN} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {complement} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {complement} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MU1 l=6u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {2 units of 1u/6u, one mismatch draw a bit} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 200 0 1 {name=l30 sig_type=std_logic lab=D1}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=S1}
C {lab_pin.sym} 440 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {bit 1 high to OUTP} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 200 0 1 {name=l34 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=S1}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {bit 1 low to OUTN} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1240 200 0 1 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {complement} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1660 200 0 1 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1700 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {complement} 1720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MU2 l=6u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2080 200 0 1 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {4 units of 1u/6u, one mismatch draw a bit} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit 2 high to OUTP} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 400 0 1 {name=l54 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 440 430 0 0 {name=l55 sig_type=std_logic lab=S2}
C {lab_pin.sym} 440 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {bit 2 low to OUTN} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l57 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 820 400 0 1 {name=l58 sig_type=std_logic lab=D2}
C {lab_pin.sym} 860 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {complement} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l61 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1240 400 0 1 {name=l62 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1280 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {complement} 1300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MU3 l=6u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l65 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1660 400 0 1 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {8 units of 1u/6u, one mismatch draw a bit} 1720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2080 400 0 1 {name=l70 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2120 430 0 0 {name=l71 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2120 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {bit 3 high to OUTP} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 600 0 1 {name=l74 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {bit 3 low to OUTN} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l77 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 400 600 0 1 {name=l78 sig_type=std_logic lab=D3}
C {lab_pin.sym} 440 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {complement} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 820 600 0 1 {name=l82 sig_type=std_logic lab=D3}
C {lab_pin.sym} 860 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {complement} 880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MU4 l=6u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l85 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1240 600 0 1 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {16 units of 1u/6u, one mismatch draw a bit} 1300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 600 0 1 {name=l90 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1700 630 0 0 {name=l91 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1700 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {bit 4 high to OUTP} 1720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 600 0 1 {name=l94 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 2120 630 0 0 {name=l95 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2120 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {bit 4 low to OUTN} 2140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=DB4}
C {lab_pin.sym} -20 800 0 1 {name=l98 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {complement} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l101 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 400 800 0 1 {name=l102 sig_type=std_logic lab=D4}
C {lab_pin.sym} 440 770 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {complement} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MU5 l=6u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l105 sig_type=std_logic lab=S5}
C {lab_pin.sym} 820 800 0 1 {name=l106 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 830 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {32 units of 1u/6u, one mismatch draw a bit} 880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1240 800 0 1 {name=l110 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1280 830 0 0 {name=l111 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1280 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {bit 5 high to OUTP} 1300 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1660 800 0 1 {name=l114 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 1700 830 0 0 {name=l115 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1700 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {bit 5 low to OUTN} 1720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l117 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 2080 800 0 1 {name=l118 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2120 830 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {complement} 2140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 sig_type=std_logic lab=DB5}
C {lab_pin.sym} -20 1000 0 1 {name=l122 sig_type=std_logic lab=D5}
C {lab_pin.sym} 20 970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {complement} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MUD l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l125 sig_type=std_logic lab=SD}
C {lab_pin.sym} 400 1000 0 1 {name=l126 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {extra unit on OUTN centres code 32} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l129 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 1000 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1030 0 0 {name=l131 sig_type=std_logic lab=SD}
C {lab_pin.sym} 860 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {switch copy for the extra unit} 880 1045 0 0 0.2 0.2 {}
