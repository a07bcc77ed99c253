v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=BIAS0}
C {ipin.sym} -200 120 0 0 {name=p3 lab=BIAS1}
C {opin.sym} -200 160 0 0 {name=p4 lab=IB_LNA}
C {opin.sym} -200 200 0 0 {name=p5 lab=IB_I}
C {opin.sym} -200 240 0 0 {name=p6 lab=IB_Q}
C {opin.sym} -200 280 0 0 {name=p7 lab=IB_DAC_I}
C {opin.sym} -200 320 0 0 {name=p8 lab=IB_DAC_Q}
C {opin.sym} -200 360 0 0 {name=p9 lab=VCM}
C {opin.sym} -200 400 0 0 {name=p10 lab=IB_CMP}
T {Constant-gm reference (beta multiplier, K = 4) with start-up, a trimmed master mirror and the VCM ladder.} 0 -210 0 0 0.3 0.3 {}
T {BIAS[1:0]: 00 nominal, 01 +13%, 10 -13%, 11 nominal. The core current is not trimmed, only the master mirror.} 0 -180 0 0 0.3 0.3 {}
T {Drawn by tools/mksch.py from cells/devices/bias.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VN}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {core diode, 10 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=VP}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=VN}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VR}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4, four fingers of M1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RS w=1u l=53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=VR}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {14 kohm, sets 10 uA at tt (gm of M1 about 2/RS x (1 - 1/sqrt(K)))} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {core mirror, 20 units of 0.5 uA} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {core mirror diode} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2080 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 200 0 1 {name=l24 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {holds ST low once the core runs} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l27 sig_type=std_logic lab=VP}
C {lab_pin.sym} 400 200 0 1 {name=l28 sig_type=std_logic lab=ST}
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=VN}
C {lab_pin.sym} 440 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {pulls VP down while VN is low, so the core cannot stay at zero current} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MM0 l=2u w=17u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l31 sig_type=std_logic lab=VM}
C {lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VP}
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {master, 17 units always on} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1240 200 0 1 {name=l36 sig_type=std_logic lab=BIAS1}
C {lab_pin.sym} 1280 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {trim switch, drops a few mV at 1.5 uA} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MM1 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1660 200 0 1 {name=l40 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1700 170 0 0 {name=l41 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1700 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {master, 3 units on while BIAS1 is low (BIAS1 high gives -13%)} 1720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l43 sig_type=std_logic lab=BIAS0N}
C {lab_pin.sym} 2080 200 0 1 {name=l44 sig_type=std_logic lab=BIAS0}
C {lab_pin.sym} 2120 170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 200 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {BIAS0 inverter} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=BIAS0N}
C {lab_pin.sym} -20 400 0 1 {name=l48 sig_type=std_logic lab=BIAS0}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {BIAS0 inverter} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l51 sig_type=std_logic lab=VT0}
C {lab_pin.sym} 400 400 0 1 {name=l52 sig_type=std_logic lab=BIAS0N}
C {lab_pin.sym} 440 370 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {trim switch} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MM2 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l55 sig_type=std_logic lab=VM}
C {lab_pin.sym} 820 400 0 1 {name=l56 sig_type=std_logic lab=VP}
C {lab_pin.sym} 860 370 0 0 {name=l57 sig_type=std_logic lab=VT0}
C {lab_pin.sym} 860 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {master, 3 units on while BIAS0 is high (+13%)} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MN0 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l59 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1240 400 0 1 {name=l60 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1280 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {sink reference, 10 uA at code 00, low Vdsat for the output compliance} 1300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNL l=2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l63 sig_type=std_logic lab=IB_LNA}
C {lab_pin.sym} 1660 400 0 1 {name=l64 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1700 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {5 x MN0, 50 uA into the LNA mirror} 1720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNI l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l67 sig_type=std_logic lab=IB_I}
C {lab_pin.sym} 2080 400 0 1 {name=l68 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2120 430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {2 x MN0, 20 uA} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNQ l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=IB_Q}
C {lab_pin.sym} -20 600 0 1 {name=l72 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {2 x MN0, 20 uA} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNC l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l75 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 400 600 0 1 {name=l76 sig_type=std_logic lab=VM}
C {lab_pin.sym} 440 630 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {1 x MN0, 10 uA to the comparator preamp} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNP l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l79 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 820 600 0 1 {name=l80 sig_type=std_logic lab=VM}
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {1 x MN0, feeds the source reference} 880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MP0 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l83 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 1240 600 0 1 {name=l84 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 1280 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {source reference, 10 uA} 1300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPI l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l87 sig_type=std_logic lab=IB_DAC_I}
C {lab_pin.sym} 1660 600 0 1 {name=l88 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 1700 570 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {1 x MP0, 10 uA} 1720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPQ l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l91 sig_type=std_logic lab=IB_DAC_Q}
C {lab_pin.sym} 2080 600 0 1 {name=l92 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 2120 570 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {1 x MP0, 10 uA} 2140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R1 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l96 sig_type=std_logic lab=VC1}
T {VCM ladder, ten equal units, 7 above VCM and 3 below} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 800 0 0 {name=R2 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l97 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 420 830 0 0 {name=l98 sig_type=std_logic lab=VC2}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=R3 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l99 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 840 830 0 0 {name=l100 sig_type=std_logic lab=VC3}
C {sg13g2_pr/rhigh.sym} 1260 800 0 0 {name=R4 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l101 sig_type=std_logic lab=VC3}
C {lab_pin.sym} 1260 830 0 0 {name=l102 sig_type=std_logic lab=VC4}
C {sg13g2_pr/rhigh.sym} 1680 800 0 0 {name=R5 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l103 sig_type=std_logic lab=VC4}
C {lab_pin.sym} 1680 830 0 0 {name=l104 sig_type=std_logic lab=VC5}
C {sg13g2_pr/rhigh.sym} 2100 800 0 0 {name=R6 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=l105 sig_type=std_logic lab=VC5}
C {lab_pin.sym} 2100 830 0 0 {name=l106 sig_type=std_logic lab=VC6}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R7 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l107 sig_type=std_logic lab=VC6}
C {lab_pin.sym} 0 1030 0 0 {name=l108 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rhigh.sym} 420 1000 0 0 {name=R8 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 1030 0 0 {name=l110 sig_type=std_logic lab=VC8}
C {sg13g2_pr/rhigh.sym} 840 1000 0 0 {name=R9 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 0 {name=l111 sig_type=std_logic lab=VC8}
C {lab_pin.sym} 840 1030 0 0 {name=l112 sig_type=std_logic lab=VC9}
C {sg13g2_pr/rhigh.sym} 1260 1000 0 0 {name=R10 w=1u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 970 0 0 {name=l113 sig_type=std_logic lab=VC9}
C {lab_pin.sym} 1260 1030 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 1000 0 0 {name=CV model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1680 1030 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {2 pF, VCM pole near 5 MHz} 1720 1045 0 0 0.2 0.2 {}
