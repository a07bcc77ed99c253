v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VSS}
C {iopin.sym} -200 40 0 0 {name=p1 lab=RF}
C {ipin.sym} -200 80 0 0 {name=p2 lab=LO0}
C {ipin.sym} -200 120 0 0 {name=p3 lab=LO90}
C {ipin.sym} -200 160 0 0 {name=p4 lab=LO180}
C {ipin.sym} -200 200 0 0 {name=p5 lab=LO270}
C {iopin.sym} -200 240 0 0 {name=p6 lab=BB0}
C {iopin.sym} -200 280 0 0 {name=p7 lab=BB90}
C {iopin.sym} -200 320 0 0 {name=p8 lab=BB180}
C {iopin.sym} -200 360 0 0 {name=p9 lab=BB270}
T {Four-phase passive mixer. RF and BB sit at VCM with no DC current.} 0 -210 0 0 0.3 0.3 {}
T {Switch L=0.18u with 10u fingers: less Vt rise at ss cold than Lmin, so Rsw stays under 45 ohm there.} 0 -180 0 0 0.3 0.3 {}
T {Drawn by tools/mksch.py from cells/devices/mixer.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.18u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BB0}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=LO0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=RF}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Rsw 27 ohm tt, 40 ohm ss cold} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M90 l=0.18u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=BB90}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=LO90}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=RF}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Rsw 27 ohm tt, 40 ohm ss cold} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M180 l=0.18u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=BB180}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=LO180}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=RF}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Rsw 27 ohm tt, 40 ohm ss cold} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M270 l=0.18u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=BB270}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=LO270}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=RF}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Rsw 27 ohm tt, 40 ohm ss cold} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CI1 model=cap_cmim w=30u l=75u m=12 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=BB180}
T {40 pF half of Cbb I, plate facing BB0} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CI2 model=cap_cmim w=30u l=75u m=12 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=BB180}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=BB0}
T {40 pF half of Cbb I, plate facing BB180} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CQ1 model=cap_cmim w=30u l=75u m=12 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=BB90}
C {lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=BB270}
T {40 pF half of Cbb Q, plate facing BB90} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CQ2 model=cap_cmim w=30u l=75u m=12 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=BB270}
C {lab_pin.sym} 420 230 0 0 {name=l24 sig_type=std_logic lab=BB90}
T {40 pF half of Cbb Q, plate facing BB270} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CS0 model=cap_cmim w=30u l=75u m=6 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l25 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 840 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {20 pF return path while BB180 switch is open} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=CS90 model=cap_cmim w=30u l=75u m=6 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l27 sig_type=std_logic lab=BB90}
C {lab_pin.sym} 1260 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {20 pF return path while BB270 switch is open} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=CS180 model=cap_cmim w=30u l=75u m=6 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l29 sig_type=std_logic lab=BB180}
C {lab_pin.sym} 1680 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {20 pF return path while BB0 switch is open} 1720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CS270 model=cap_cmim w=30u l=75u m=6 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l31 sig_type=std_logic lab=BB270}
C {lab_pin.sym} 2100 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {20 pF return path while BB90 switch is open} 2140 245 0 0 0.2 0.2 {}
