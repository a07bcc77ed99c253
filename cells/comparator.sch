v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 160 0 0 {name=p4 lab=CLK}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 240 0 0 {name=p6 lab=IB}
T {Drawn by tools/mksch.py from cells/devices/comparator.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {clock inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MCI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {clock inverter} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPB l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {preamp bias diode, 10 uA from the bias block} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPT l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {preamp tail 20 uA} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MA1 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=PT}
T {preamp pair, 160 um2 each for about 0.5 mV offset, weak inversion for gain and headroom at ss 1.08 V -40 C} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MA2 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=PT}
T {preamp pair, own instance for mismatch} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RA1 w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {29 kohm load, gain about 9 and a 0.29 V common mode for the StrongARM's PMOS pair} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RA2 w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=AP}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {rppd like the bias reference, so gain and common mode hold over resistor corners} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 200 0 1 {name=l30 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 860 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {tail switch, on while CLK is high, small so the input pair runs at high gm/Id} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1240 200 0 1 {name=l34 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1280 170 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 200 0 0 {name=l36 sig_type=std_logic lab=TAIL}
T {StrongARM pair, its offset is divided by the preamp gain} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1660 200 0 1 {name=l38 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1700 170 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1700 200 0 0 {name=l40 sig_type=std_logic lab=TAIL}
T {StrongARM pair, own instance for mismatch} 1720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l41 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2080 200 0 1 {name=l42 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2120 170 0 0 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {latch PMOS, 8 um2 for matching} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l45 sig_type=std_logic lab=OB}
C {lab_pin.sym} -20 400 0 1 {name=l46 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {latch PMOS} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l49 sig_type=std_logic lab=OA}
C {lab_pin.sym} 400 400 0 1 {name=l50 sig_type=std_logic lab=OB}
C {lab_pin.sym} 440 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {latch NMOS, 8 um2 for matching} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l53 sig_type=std_logic lab=OB}
C {lab_pin.sym} 820 400 0 1 {name=l54 sig_type=std_logic lab=OA}
C {lab_pin.sym} 860 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {latch NMOS} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l57 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1240 400 0 1 {name=l58 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1280 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low} 1300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l61 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1660 400 0 1 {name=l62 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1700 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {reset} 1720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l65 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2080 400 0 1 {name=l66 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2120 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {reset} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l69 sig_type=std_logic lab=OB}
C {lab_pin.sym} -20 600 0 1 {name=l70 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MBA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l73 sig_type=std_logic lab=OAB}
C {lab_pin.sym} 400 600 0 1 {name=l74 sig_type=std_logic lab=OA}
C {lab_pin.sym} 440 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {buffer, both sit high in reset so OA and OB see the same load whatever the last decision} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MBA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l77 sig_type=std_logic lab=OAB}
C {lab_pin.sym} 820 600 0 1 {name=l78 sig_type=std_logic lab=OA}
C {lab_pin.sym} 860 570 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {buffer} 880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MBB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l81 sig_type=std_logic lab=OBB}
C {lab_pin.sym} 1240 600 0 1 {name=l82 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1280 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {buffer} 1300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MBB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l85 sig_type=std_logic lab=OBB}
C {lab_pin.sym} 1660 600 0 1 {name=l86 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1700 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {buffer} 1720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2080 600 0 1 {name=l90 sig_type=std_logic lab=OBB}
C {lab_pin.sym} 2120 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {NAND set, OB high sets Q} 2140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 800 0 1 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 770 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {NAND set} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 800 0 1 {name=l98 sig_type=std_logic lab=OBB}
C {lab_pin.sym} 440 830 0 0 {name=l99 sig_type=std_logic lab=SX}
C {lab_pin.sym} 440 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {NAND set} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l101 sig_type=std_logic lab=SX}
C {lab_pin.sym} 820 800 0 1 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {NAND set} 880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1240 800 0 1 {name=l106 sig_type=std_logic lab=OAB}
C {lab_pin.sym} 1280 770 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {NAND reset, OA high clears Q} 1300 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 800 0 1 {name=l110 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 770 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 800 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {NAND reset} 1720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 800 0 1 {name=l114 sig_type=std_logic lab=OAB}
C {lab_pin.sym} 2120 830 0 0 {name=l115 sig_type=std_logic lab=SY}
C {lab_pin.sym} 2120 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {NAND reset} 2140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l117 sig_type=std_logic lab=SY}
C {lab_pin.sym} -20 1000 0 1 {name=l118 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {NAND reset} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 1000 0 1 {name=l122 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 1030 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {output buffer} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l125 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1000 0 1 {name=l126 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 970 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1000 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {output buffer} 880 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1000 0 0 {name=CPC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l129 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1260 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {clock wiring} 1300 1045 0 0 0.2 0.2 {}
