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
C {opin.sym} -200 160 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -200 240 0 0 {name=p6 lab=VCM}
C {iopin.sym} -200 280 0 0 {name=p7 lab=IB}
C {iopin.sym} -200 320 0 0 {name=p8 lab=TRIMP}
C {iopin.sym} -200 360 0 0 {name=p9 lab=TRIMN}
T {Drawn by tools/mksch.py from cells/devices/bb_amp.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode, 20 uA from IB, 10u/1u per 10 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MT l=1u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {input tail 400 uA, wide for headroom at ss 1.08 V -40 C} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP1 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=TAIL}
T {input pair, 900 um2 for flicker noise and matching, W/L 400 keeps VSG low for the tail at ss 1.08 V -40 C} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=TAIL}
T {input pair, own instance for mismatch} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MR1 l=1.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=TAIL}
T {tail replica, 1/20 of MP1, so the fixed loads follow the real tail current} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MR2 l=1.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=TAIL}
T {tail replica, the two drains add the CM part only} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MBN l=4u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {fixed-load bias diode, 20 uA, 1:7.6 with MLF, trimmed for 35 uA in MLC at tt} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB w=0.5u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {7.6 x RLP} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MLF1 l=4u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l31 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 860 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {fixed load 122 uA, degenerated for low noise and matching} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RLP w=2u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l35 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1260 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {930 ohm, 0.1 V} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MLF2 l=4u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l37 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1660 200 0 1 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1700 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {fixed load 122 uA} 1720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RLN w=2u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l41 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 2100 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {930 ohm} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MU1 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} -20 400 0 1 {name=l44 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {10 uA pull-up, long for low flicker, covers the DAC common-mode 6 uA so the CM loop cannot latch with the tail starved} 40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MU2 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l47 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 400 400 0 1 {name=l48 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {10 uA pull-up} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l51 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 400 0 1 {name=l52 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 860 430 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {second stage 215 uA} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MN2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1240 400 0 1 {name=l56 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1280 430 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {second stage 215 uA} 1300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MO1 l=1u w=215u ng=43 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1660 400 0 1 {name=l60 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {second-stage load 215 uA} 1720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MO2 l=1u w=215u ng=43 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2080 400 0 1 {name=l64 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {second-stage load 215 uA} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MLC1 l=2u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} -20 600 0 1 {name=l68 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {CMFB-controlled load 80 uA, a third of the branch, so the loop can absorb the spread of the bias currents over corners} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MLC2 l=2u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l71 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 400 600 0 1 {name=l72 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 440 630 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {CMFB-controlled load 80 uA} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RZ1 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l75 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 840 630 0 0 {name=l76 sig_type=std_logic lab=ZP}
T {Miller zero} 880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CC1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l77 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1260 630 0 0 {name=l78 sig_type=std_logic lab=OUTN}
T {Miller 2.4 pF} 1300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RZ2 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l79 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1680 630 0 0 {name=l80 sig_type=std_logic lab=ZN}
T {Miller zero} 1720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CC2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l81 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 2100 630 0 0 {name=l82 sig_type=std_logic lab=OUTP}
T {Miller 2.4 pF} 2140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1P w=2u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l83 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 830 0 0 {name=l84 sig_type=std_logic lab=SUMP}
T {R1 500 ohm} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=R1N w=2u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l85 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 830 0 0 {name=l86 sig_type=std_logic lab=SUMN}
T {R1 500 ohm} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RFP w=2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l87 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 830 0 0 {name=l88 sig_type=std_logic lab=SUMP}
T {Rf 1.6 kohm, Rf/(R1+Zs) +3.2 dB at Zs 600} 880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 800 0 0 {name=RFN w=2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 830 0 0 {name=l90 sig_type=std_logic lab=SUMN}
T {Rf 1.6 kohm} 1300 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=CFP model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 830 0 0 {name=l92 sig_type=std_logic lab=SUMP}
T {Cf 6.2 pF, Rf Cf pole 16 MHz} 1720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CFN model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2100 830 0 0 {name=l94 sig_type=std_logic lab=SUMN}
T {Cf 6.2 pF} 2140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RSP w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1030 0 0 {name=l96 sig_type=std_logic lab=CMS}
T {CM sense 20 kohm} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RSN w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1030 0 0 {name=l98 sig_type=std_logic lab=CMS}
T {CM sense 20 kohm} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=CSP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 840 970 0 0 {name=l99 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 1030 0 0 {name=l100 sig_type=std_logic lab=CMS}
T {CM sense feedforward, cancels the sense pole} 880 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CSN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 1030 0 0 {name=l102 sig_type=std_logic lab=CMS}
T {CM sense feedforward} 1300 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MCT l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l103 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 1660 1000 0 1 {name=l104 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 970 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1000 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {CMFB tail 160 uA, twice the controlled load, so its range is 0 to 160 uA} 1720 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MC1 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l107 sig_type=std_logic lab=CMD}
C {lab_pin.sym} 2080 1000 0 1 {name=l108 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 970 0 0 {name=l109 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 2120 1000 0 0 {name=l110 sig_type=std_logic lab=CTAIL}
T {CMFB pair, reference side} 2140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MC2 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l111 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 1200 0 1 {name=l112 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 20 1170 0 0 {name=l113 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 20 1200 0 0 {name=l114 sig_type=std_logic lab=CTAIL}
T {CMFB pair, sense side} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MD1 l=2u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l115 sig_type=std_logic lab=CMD}
C {lab_pin.sym} 400 1200 0 1 {name=l116 sig_type=std_logic lab=CMD}
C {lab_pin.sym} 440 1230 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {CMFB dump diode, a copy of MD2} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MD2 l=2u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l119 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 820 1200 0 1 {name=l120 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 860 1230 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {CMFB diode, mirrored 1:1 into MLC} 880 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1200 0 0 {name=CPOP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l123 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 1230 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {output wiring} 1300 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1200 0 0 {name=CPON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1680 1230 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {output wiring} 1720 1245 0 0 0.2 0.2 {}
