v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS fingers are 10 um wide at most (MU 20 um, as before). Above about 15 um a finger the kit's PMOS model\nloses current per um (a tenth at 40 um), so wide fingers simulate an amplifier with no gain.} 40 -760 0 0 0.25 0.25 {}
C {iopin.sym} 40 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 400 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 -200 0 0 {name=p2 lab=INP}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=INN}
C {opin.sym} 2100 -240 0 0 {name=p4 lab=OUTP}
C {opin.sym} 2100 -120 0 0 {name=p5 lab=OUTN}
C {ipin.sym} 40 300 0 0 {name=p6 lab=VCM}
C {iopin.sym} 40 -270 0 0 {name=p7 lab=IB}
C {iopin.sym} 300 0 0 0 {name=p8 lab=TRIMP}
C {iopin.sym} 560 20 0 0 {name=p9 lab=TRIMN}
N 40 -400 120 -400 {}
N 120 -400 360 -400 {}
N 360 -400 540 -400 {}
N 540 -400 760 -400 {}
N 760 -400 1220 -400 {}
N 1220 -400 1520 -400 {}
N 40 400 420 400 {}
N 420 400 540 400 {}
N 540 400 660 400 {}
N 660 400 780 400 {}
N 780 400 900 400 {}
N 900 400 1220 400 {}
N 1220 400 1520 400 {}
N 1520 400 1720 400 {}
N 1720 400 1960 400 {}
N 120 -360 120 -400 {}
N 360 -360 360 -400 {}
N 540 -360 540 -400 {}
N 760 -360 760 -400 {}
N 1220 -360 1220 -400 {}
N 1520 -360 1520 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -330 0 0 {name=MB0 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {bias diode, 20 uA from IB\n10u/1u per 10 uA} 145 -325 0 0 0.2 0.2 {}
N 40 -270 80 -270 {}
N 80 -270 120 -270 {}
N 80 -330 80 -270 {}
N 120 -300 120 -270 {}
C {sg13g2_pr/rppd.sym} 160 -200 3 0 {name=R1P w=2u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 500 ohm} 130 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -100 3 0 {name=R1N w=2u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 500 ohm} 130 -80 0 0 0.2 0.2 {}
N 40 -200 130 -200 {}
N 40 -100 130 -100 {}
N 190 -200 240 -200 {}
N 240 -200 300 -200 {}
N 300 -200 380 -200 {}
C {lab_pin.sym} 300 -200 0 0 {name=l2 sig_type=std_logic lab=SUMP}
N 240 -200 240 -520 {}
N 240 -520 870 -520 {}
N 240 -520 240 -600 {}
N 240 -600 870 -600 {}
N 190 -100 220 -100 {}
N 220 -100 300 -100 {}
N 300 -100 600 -100 {}
N 600 -100 600 -200 {}
N 600 -200 620 -200 {}
C {lab_pin.sym} 300 -100 0 0 {name=l3 sig_type=std_logic lab=SUMN}
N 220 -100 220 520 {}
N 220 520 870 520 {}
N 220 520 220 600 {}
N 220 600 870 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -330 0 0 {name=MU1 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {10 uA pull-up, long for low flicker,\ncovers the DAC common-mode 6 uA\nso the CM loop cannot latch\nwith the tail starved} 385 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -330 0 0 {name=MT l=1u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {input tail 400 uA, wide for\nheadroom at ss 1.08 V -40 C} 565 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -330 0 1 {name=l7 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -330 0 0 {name=MU2 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {10 uA pull-up} 785 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -330 0 1 {name=l9 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP1 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l10 sig_type=std_logic lab=TAIL}
T {input pair, 900 um2 for flicker\nnoise and matching, W/L 400 keeps\nVSG low for the tail at ss} 445 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MP2 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -200 0 0 {name=l11 sig_type=std_logic lab=TAIL}
T {input pair, own instance\nfor mismatch} 685 -195 0 0 0.2 0.2 {}
N 420 -230 420 -260 {}
N 420 -260 540 -260 {}
N 540 -260 660 -260 {}
N 660 -260 660 -230 {}
N 540 -300 540 -260 {}
C {lab_pin.sym} 540 -260 0 0 {name=l12 sig_type=std_logic lab=TAIL}
N 420 -170 420 -40 {}
N 420 -40 420 0 {}
N 420 0 420 40 {}
N 420 40 420 70 {}
N 360 -300 360 -40 {}
N 360 -40 420 -40 {}
N 300 0 420 0 {}
N 660 -170 660 -40 {}
N 660 -40 660 20 {}
N 660 20 660 40 {}
N 660 40 660 70 {}
N 760 -300 760 -40 {}
N 760 -40 660 -40 {}
N 560 20 660 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MLF1 l=4u w=45u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {fixed load 72 uA,\ndegenerated for low\nnoise and matching} 445 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MLC1 l=2.25u w=33.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {CMFB-controlled load 110 uA,\n3/5 of the branch, so the\nloop absorbs the spread of\nthe bias currents over corners,\n2.25u long: flicker traded\nagainst the CM loop's CMC pole} 565 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 100 0 1 {name=l16 sig_type=std_logic lab=CMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MLF2 l=4u w=45u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {fixed load 72 uA} 685 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 100 0 1 {name=l18 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MLC2 l=2.25u w=33.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {CMFB-controlled\nload 110 uA} 805 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 100 0 1 {name=l20 sig_type=std_logic lab=CMC}
N 540 70 540 40 {}
N 540 40 420 40 {}
N 780 70 780 40 {}
N 780 40 660 40 {}
N 540 130 540 400 {}
N 780 130 780 400 {}
N 420 130 420 170 {}
N 660 130 660 170 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 660 170 0 1 {name=l22 sig_type=std_logic lab=SLN}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RLP w=2u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {930 ohm, 0.1 V} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 200 0 0 {name=RLN w=2u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {930 ohm} 680 230 0 0 0.2 0.2 {}
N 420 230 420 400 {}
N 660 230 660 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MR1 l=1.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -200 0 0 {name=l23 sig_type=std_logic lab=TAIL}
T {tail replica, 1/20 of MP1,\nso the fixed loads follow\nthe real tail current} 925 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -200 0 1 {name=l24 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 -230 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -200 0 0 {name=MR2 l=1.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l26 sig_type=std_logic lab=TAIL}
T {the two drains add\nthe CM part only} 1025 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -200 0 1 {name=l27 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1000 -230 0 0 {name=l28 sig_type=std_logic lab=TAIL}
N 900 -170 900 -140 {}
N 900 -140 1000 -140 {}
N 1000 -170 1000 -140 {}
N 900 -140 900 40 {}
N 900 40 900 70 {}
C {lab_pin.sym} 1000 -140 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MBN l=4u w=11.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {fixed-load bias diode, 20 uA,\nMLF and RLP scaled by 1/4, so VBN\nstays low enough for the replicas\nto saturate at ff 1.08 V 85 C} 925 105 0 0 0.2 0.2 {}
N 860 100 860 40 {}
N 860 40 900 40 {}
N 900 130 900 170 {}
C {lab_pin.sym} 900 170 0 1 {name=l31 sig_type=std_logic lab=SB}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RB w=0.5u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 x RLP} 920 230 0 0 0.2 0.2 {}
N 900 230 900 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -330 0 0 {name=MO1 l=1u w=215u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {second-stage load 215 uA,\n10.75u fingers like MB0's 10u} 1245 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -330 0 1 {name=l33 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -330 0 0 {name=MO2 l=1u w=215u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {second-stage\nload 215 uA} 1545 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -330 0 1 {name=l35 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN1 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {second stage 215 uA,\nwide for gm, which MLC's\nlarger current takes from\nthe gain, and for the\nloops' second pole} 1245 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {second stage\n215 uA} 1545 105 0 0 0.2 0.2 {}
N 420 0 1040 0 {}
N 1040 0 1160 0 {}
N 1160 0 1160 100 {}
N 1160 100 1180 100 {}
N 660 20 1340 20 {}
N 1340 20 1440 20 {}
N 1440 20 1440 100 {}
N 1440 100 1480 100 {}
N 1220 130 1220 400 {}
N 1520 130 1520 400 {}
N 1220 -300 1220 -120 {}
N 1220 -120 1220 -60 {}
N 1220 -60 1220 70 {}
N 1520 -300 1520 -240 {}
N 1520 -240 1520 -60 {}
N 1520 -60 1520 70 {}
C {sg13g2_pr/rppd.sym} 1070 -60 3 0 {name=RZ1 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Miller zero} 1040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -60 3 0 {name=CC1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {Miller 2.4 pF} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1370 -60 3 0 {name=RZ2 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Miller zero} 1340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -60 3 0 {name=CC2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {Miller 2.4 pF} 1430 -40 0 0 0.2 0.2 {}
N 1040 0 1040 -60 {}
N 1100 -60 1130 -60 {}
N 1190 -60 1220 -60 {}
C {lab_pin.sym} 1100 -60 0 0 {name=l38 sig_type=std_logic lab=ZP}
N 1340 20 1340 -60 {}
N 1400 -60 1430 -60 {}
N 1490 -60 1520 -60 {}
C {lab_pin.sym} 1400 -60 0 0 {name=l39 sig_type=std_logic lab=ZN}
N 1220 -120 1280 -120 {}
N 1280 -120 1800 -120 {}
N 1800 -120 1860 -120 {}
N 1860 -120 2040 -120 {}
N 2040 -120 2100 -120 {}
N 1280 -120 1280 520 {}
N 1280 520 930 520 {}
N 1280 520 1280 600 {}
N 1280 600 930 600 {}
N 1520 -240 1600 -240 {}
N 1600 -240 1660 -240 {}
N 1660 -240 1720 -240 {}
N 1720 -240 2040 -240 {}
N 2040 -240 2100 -240 {}
N 1600 -240 1600 -520 {}
N 1600 -520 930 -520 {}
N 1600 -520 1600 -600 {}
N 1600 -600 930 -600 {}
C {sg13g2_pr/rppd.sym} 900 -520 1 0 {name=RFP w=2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rf 1.6 kohm, Rf/(R1+Zs) +3.2 dB at Zs 600} 860 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -600 1 0 {name=CFP model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
T {Cf 6.2 pF, Rf Cf pole 16 MHz} 860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 1 0 {name=RFN w=2u l=12.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rf 1.6 kohm} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 1 0 {name=CFN model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
T {Cf 6.2 pF} 860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 -200 0 0 {name=CPOP model=cparasitic C=20f spiceprefix=X}
N 2040 -240 2040 -230 {}
C {lab_pin.sym} 2040 -170 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -80 0 0 {name=CPON model=cparasitic C=20f spiceprefix=X}
N 2040 -120 2040 -110 {}
C {lab_pin.sym} 2040 -50 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {CPOP, CPON: output wiring} 1960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 -40 0 0 {name=RSP w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {} 1740 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -40 0 0 {name=CSP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {} 1680 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -40 0 0 {name=RSN w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {} 1820 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -40 0 0 {name=CSN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {} 1880 -15 0 0 0.2 0.2 {}
T {RSP, RSN: CM sense 20 kohm\nCSP, CSN: feedforward,\ncancels the sense pole,\n1 pF for the CM loop's margin} 1890 -60 0 0 0.2 0.2 {}
N 1660 -240 1660 -70 {}
N 1720 -240 1720 -70 {}
N 1800 -120 1800 -70 {}
N 1860 -120 1860 -70 {}
N 1620 -10 1660 -10 {}
N 1660 -10 1720 -10 {}
N 1720 -10 1800 -10 {}
N 1800 -10 1860 -10 {}
N 1620 -10 1620 180 {}
N 1620 180 1680 180 {}
C {lab_pin.sym} 1620 -10 0 1 {name=l42 sig_type=std_logic lab=CMS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MCT l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 60 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {CMFB tail 160 uA, MLC\nrange 0 to 240 uA} 1845 65 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 60 0 1 {name=l45 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 180 0 0 {name=MC2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 180 0 0 {name=l46 sig_type=std_logic lab=CTAIL}
T {CMFB pair, sense side,\nshort for little load on CMS,\nW/L 80 keeps the CM loop's\nphase margin with MLC 1.5x} 1745 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 180 0 0 {name=MC1 l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 180 0 0 {name=l47 sig_type=std_logic lab=CTAIL}
T {CMFB pair,\nreference side} 1985 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 180 0 1 {name=l48 sig_type=std_logic lab=VCM}
N 1720 150 1720 120 {}
N 1720 120 1820 120 {}
N 1820 120 1960 120 {}
N 1960 120 1960 150 {}
N 1820 90 1820 120 {}
C {lab_pin.sym} 1820 120 0 0 {name=l49 sig_type=std_logic lab=CTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MD2 l=2.25u w=22.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 300 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {CMFB diode, 1:1.5 into\nMLC, equal finger widths\nso the ratio holds\nover corners} 1745 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 300 0 0 {name=MD1 l=2.25u w=22.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {CMFB dump diode,\na copy of MD2} 1985 305 0 0 0.2 0.2 {}
N 1720 210 1720 240 {}
N 1720 240 1720 270 {}
N 1680 300 1680 240 {}
N 1680 240 1720 240 {}
N 1960 210 1960 240 {}
N 1960 240 1960 270 {}
N 1920 300 1920 240 {}
N 1920 240 1960 240 {}
N 1720 330 1720 400 {}
N 1960 330 1960 400 {}
C {lab_pin.sym} 1680 240 0 1 {name=l52 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1920 240 0 1 {name=l53 sig_type=std_logic lab=CMD}
