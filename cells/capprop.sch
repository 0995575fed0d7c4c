v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capprop.sch    Proportional units, unit 0 gated by PW
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=P7}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=P6}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=P5}
C {ipin.sym} -280 -150 0 0 {name=p6 lab=P4}
C {ipin.sym} -280 -120 0 0 {name=p7 lab=P3}
C {ipin.sym} -280 -90 0 0 {name=p8 lab=P2}
C {ipin.sym} -280 -60 0 0 {name=p9 lab=P1}
C {ipin.sym} -280 -30 0 0 {name=p10 lab=P0}
C {ipin.sym} -280 0 0 0 {name=p11 lab=PW}
C {iopin.sym} -280 30 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -280 60 0 0 {name=p13 lab=VSS}
T {Units alternate between LP and LN. Unit 0 follows P0 AND PW.} 100 -300 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -100 300 0 0 {name=x1 VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -160 280 0 0 {name=l1 lab=P0}
C {lab_pin.sym} -160 320 0 0 {name=l2 lab=PW}
C {lab_pin.sym} -40 300 0 0 {name=l3 lab=p0w}
T {unit 0 acts only while PW is high} -140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l4 lab=x0}
C {lab_pin.sym} 80 40 0 0 {name=l5 lab=LP}
C {lab_pin.sym} 120 70 0 0 {name=l6 lab=x0}
C {lab_pin.sym} 120 40 0 0 {name=l7 lab=VSS}
T {one unit on one side:
a quarter of the fine step} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=R1 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 10 0 0 {name=l8 lab=p0w}
C {lab_pin.sym} 250 70 0 0 {name=l9 lab=x0}
T {20 k less 1 k} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=R2 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 250 230 0 0 {name=l11 lab=x0}
T {low level VDD/3} 270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=C1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l12 lab=x0}
C {lab_pin.sym} 120 230 0 0 {name=l13 lab=VSS}
T {20 fF holds x at AC ground,
time constant 0.3 ns} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 40 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 530 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 10 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 440 40 0 0 {name=l15 lab=LN}
C {lab_pin.sym} 480 70 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 480 40 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/rppd.sym} 610 40 0 0 {name=R3 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 680 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 10 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 610 70 0 0 {name=l19 lab=x1}
C {sg13g2_pr/rppd.sym} 610 200 0 0 {name=R4 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 680 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 170 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 610 230 0 0 {name=l21 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 550 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 170 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 480 230 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 820 40 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 890 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 10 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 800 40 0 0 {name=l25 lab=LP}
C {lab_pin.sym} 840 70 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 840 40 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/rppd.sym} 970 40 0 0 {name=R5 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 10 0 0 {name=l28 lab=P2}
C {lab_pin.sym} 970 70 0 0 {name=l29 lab=x2}
C {sg13g2_pr/rppd.sym} 970 200 0 0 {name=R6 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 1040 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 170 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 970 230 0 0 {name=l31 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C3 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 910 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 170 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 840 230 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 40 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 1250 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 10 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 1160 40 0 0 {name=l35 lab=LN}
C {lab_pin.sym} 1200 70 0 0 {name=l36 lab=x3}
C {lab_pin.sym} 1200 40 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/rppd.sym} 1330 40 0 0 {name=R7 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1400 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 10 0 0 {name=l38 lab=P3}
C {lab_pin.sym} 1330 70 0 0 {name=l39 lab=x3}
C {sg13g2_pr/rppd.sym} 1330 200 0 0 {name=R8 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 1400 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 170 0 0 {name=l40 lab=VDDA}
C {lab_pin.sym} 1330 230 0 0 {name=l41 lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C4 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 1270 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l42 lab=x3}
C {lab_pin.sym} 1200 230 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1540 40 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 1610 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 10 0 0 {name=l44 lab=x4}
C {lab_pin.sym} 1520 40 0 0 {name=l45 lab=LP}
C {lab_pin.sym} 1560 70 0 0 {name=l46 lab=x4}
C {lab_pin.sym} 1560 40 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/rppd.sym} 1690 40 0 0 {name=R9 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1690 10 0 0 {name=l48 lab=P4}
C {lab_pin.sym} 1690 70 0 0 {name=l49 lab=x4}
C {sg13g2_pr/rppd.sym} 1690 200 0 0 {name=R10 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 1760 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1690 170 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 1690 230 0 0 {name=l51 lab=x4}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C5 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 1630 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 170 0 0 {name=l52 lab=x4}
C {lab_pin.sym} 1560 230 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 40 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 1970 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 10 0 0 {name=l54 lab=x5}
C {lab_pin.sym} 1880 40 0 0 {name=l55 lab=LN}
C {lab_pin.sym} 1920 70 0 0 {name=l56 lab=x5}
C {lab_pin.sym} 1920 40 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/rppd.sym} 2050 40 0 0 {name=R11 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 2120 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2050 10 0 0 {name=l58 lab=P5}
C {lab_pin.sym} 2050 70 0 0 {name=l59 lab=x5}
C {sg13g2_pr/rppd.sym} 2050 200 0 0 {name=R12 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 2120 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2050 170 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 2050 230 0 0 {name=l61 lab=x5}
C {sg13g2_pr/cap_cmim.sym} 1920 200 0 0 {name=C6 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 1990 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 170 0 0 {name=l62 lab=x5}
C {lab_pin.sym} 1920 230 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2260 40 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 2330 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 10 0 0 {name=l64 lab=x6}
C {lab_pin.sym} 2240 40 0 0 {name=l65 lab=LP}
C {lab_pin.sym} 2280 70 0 0 {name=l66 lab=x6}
C {lab_pin.sym} 2280 40 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/rppd.sym} 2410 40 0 0 {name=R13 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 2480 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2410 10 0 0 {name=l68 lab=P6}
C {lab_pin.sym} 2410 70 0 0 {name=l69 lab=x6}
C {sg13g2_pr/rppd.sym} 2410 200 0 0 {name=R14 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 2480 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2410 170 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 2410 230 0 0 {name=l71 lab=x6}
C {sg13g2_pr/cap_cmim.sym} 2280 200 0 0 {name=C7 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 2350 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 170 0 0 {name=l72 lab=x6}
C {lab_pin.sym} 2280 230 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2620 40 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 2690 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 10 0 0 {name=l74 lab=x7}
C {lab_pin.sym} 2600 40 0 0 {name=l75 lab=LN}
C {lab_pin.sym} 2640 70 0 0 {name=l76 lab=x7}
C {lab_pin.sym} 2640 40 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/rppd.sym} 2770 40 0 0 {name=R15 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 2840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 10 0 0 {name=l78 lab=P7}
C {lab_pin.sym} 2770 70 0 0 {name=l79 lab=x7}
C {sg13g2_pr/rppd.sym} 2770 200 0 0 {name=R16 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 2840 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 170 0 0 {name=l80 lab=VDDA}
C {lab_pin.sym} 2770 230 0 0 {name=l81 lab=x7}
C {sg13g2_pr/cap_cmim.sym} 2640 200 0 0 {name=C8 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 2710 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 170 0 0 {name=l82 lab=x7}
C {lab_pin.sym} 2640 230 0 0 {name=l83 lab=VSS}
