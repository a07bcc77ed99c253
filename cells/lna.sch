v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IN}
C {opin.sym} -200 120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 160 0 0 {name=p4 lab=EN}
C {ipin.sym} -200 200 0 0 {name=p5 lab=IB}
T {Resistive-feedback inverter LNA. The PMOS gate is AC-coupled from IN and biased from IB, so the current is set by the bias block.} 0 -210 0 0 0.3 0.3 {}
T {The self-biased inverter drew 0.38 mA at ss_1v08_m40C against 4.25 mA at tt (gm 18 mS against 82 mS), so its current is mirrored from IB.} 0 -180 0 0 0.3 0.3 {}
T {Drawn by tools/mksch.py from cells/devices/lna.txt. Edit the list and redraw.} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {gm about 41 mS at 4.6 mA, Vgs - Vth 0.19 V, sets the DC level of IN and D (0.64 V)} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP l=0.13u w=150u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {100 x MB, 4.5 mA from 50 uA at tt; gm about 29 mS, Vds stays above Vdsat at ss_1v08_m40C} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {mirror diode, one finger of MP} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RF w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 sig_type=std_logic lab=D}
C {lab_pin.sym} 1260 30 0 0 {name=l14 sig_type=std_logic lab=IN}
T {Rf about 560 ohm, sets gain (19 dB open load) and S11 with the mixer attached} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CA model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 30 0 0 {name=l16 sig_type=std_logic lab=GP}
T {2 pF, couples the RF input onto the PMOS gate (Cgs of MP is about 0.1 pF)} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RB w=0.5u l=2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2100 30 0 0 {name=l18 sig_type=std_logic lab=IB}
T {about 5.6 kohm, feeds the mirror bias to GP; 11 ns with CA, so the LNA settles quickly after EN rises} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 200 0 1 {name=l20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {EN low pulls GP to VDD, so MP and the whole inverter carry no current} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CC model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 230 0 0 {name=l24 sig_type=std_logic lab=OUT}
T {Cc 6 pF, 29 ohm at 928 MHz against the mixer's 155 ohm} 460 245 0 0 0.2 0.2 {}
