v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -320 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 320 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p2 lab=IN}
C {opin.sym} 640 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -160 0 0 {name=p5 lab=IB}
T {Resistive-feedback inverter LNA. The PMOS gate is AC-coupled from IN and biased from IB, so the current is set by the bias block.} -600 -500 0 0 0.3 0.3 {}
T {The self-biased inverter drew 0.38 mA at ss_1v08_m40C against 4.25 mA at tt (gm 18 mS against 82 mS), so its current is mirrored from IB.} -600 -470 0 0 0.3 0.3 {}
T {Gate resistance from the kit's 7 ohm/sq GatPoly and 15 ohm contacts, every finger contacted at both ends: about 1.9 ohm at IN, weighted by gm, under 4% of the 50 ohm source.} -600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MN l=0.13u w=390u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {26 fingers of 15u, gate 2.9 ohm. gm about 60 mS at 4.9 mA (tt) and 42 mS at
ss_1v08_m40C, so S11 stays under -10 dB with the mixer. Sets IN and D near 0.51 V} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MP l=0.13u w=150u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12 fingers of 12.5u, gate 5.3 ohm. 100 x MB, 4.9 mA from 49 uA at tt;
gm about 29 mS, Vds stays above Vdsat at ss_1v08_m40C} 380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -240 0 0 {name=MB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, 1/100 of MP} -560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 0 1 0 {name=RF w=2u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rf about 420 ohm: S11 under -10 dB with 125 ohm at
ss_1v08_m40C, open-load gain near 19 dB at tt} 150 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -80 2 0 {name=CA model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF, couples IN onto the PMOS gate
(Cgs of MP is about 0.1 pF)} 140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -360 -160 1 0 {name=RB w=0.5u l=2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 6.8 kohm, feeds the mirror bias to GP;
14 ns with CA, so the LNA settles quickly after EN rises} -420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -240 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN low pulls GP to VDD, so MP and the
whole inverter carry no current} -150 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 3 0 {name=CC model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {Cc 6 pF, 29 ohm at 928 MHz
against the mixer's 125 ohm} 440 30 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_wire.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=GP}
N -600 -320 360 -320 {lab=VDD}
N -600 320 360 320 {lab=VSS}
N -460 -270 -460 -320 {lab=VDD}
N -460 -240 -420 -240 {lab=VDD}
N -420 -240 -420 -320 {lab=VDD}
N -220 -270 -220 -320 {lab=VDD}
N -220 -240 -180 -240 {lab=VDD}
N -180 -240 -180 -320 {lab=VDD}
N 320 -190 320 -320 {lab=VDD}
N 320 -160 360 -160 {lab=VDD}
N 360 -160 360 -320 {lab=VDD}
N 320 190 320 320 {lab=VSS}
N 320 160 360 160 {lab=VSS}
N 360 160 360 320 {lab=VSS}
N -600 -160 -520 -160 {lab=IB}
N -520 -160 -460 -160 {lab=IB}
N -460 -160 -390 -160 {lab=IB}
N -500 -240 -520 -240 {lab=IB}
N -520 -240 -520 -160 {lab=IB}
N -460 -210 -460 -160 {lab=IB}
N -330 -160 120 -160 {lab=GP}
N 120 -160 280 -160 {lab=GP}
N -220 -210 -220 -160 {lab=GP}
N 120 -110 120 -160 {lab=GP}
N -600 -80 -280 -80 {lab=EN}
N -280 -80 -280 -240 {lab=EN}
N -280 -240 -260 -240 {lab=EN}
N -600 0 0 0 {lab=IN}
N 0 0 120 0 {lab=IN}
N 120 0 190 0 {lab=IN}
N 120 -50 120 0 {lab=IN}
N 0 0 0 160 {lab=IN}
N 0 160 280 160 {lab=IN}
N 320 -130 320 0 {lab=D}
N 320 0 320 130 {lab=D}
N 250 0 320 0 {lab=D}
N 320 0 450 0 {lab=D}
N 510 0 640 0 {lab=OUT}
