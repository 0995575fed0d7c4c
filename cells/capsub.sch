v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capsub.sch    Quarter-step cells of the integral and dither
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=Q2}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=Q1}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=Q0}
C {ipin.sym} -280 -150 0 0 {name=p6 lab=D}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -280 -90 0 0 {name=p8 lab=VSS}
T {Single-ended units alternate between LP and LN, so that the units that are on
load both sides alike.} 100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l1 lab=x0}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=LP}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 120 40 0 0 {name=l4 lab=VSS}
T {one unit on one side:
a quarter of the fine step} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=R1 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 10 0 0 {name=l5 lab=Q0}
C {lab_pin.sym} 250 70 0 0 {name=l6 lab=x0}
T {20 k less 1 k} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=R2 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 250 230 0 0 {name=l8 lab=x0}
T {low level VDD/3} 270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=C1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 120 230 0 0 {name=l10 lab=VSS}
T {20 fF holds x at AC ground,
time constant 0.3 ns} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 40 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 530 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 10 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 440 40 0 0 {name=l12 lab=LN}
C {lab_pin.sym} 480 70 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 480 40 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/rppd.sym} 610 40 0 0 {name=R3 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 680 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 10 0 0 {name=l15 lab=Q1}
C {lab_pin.sym} 610 70 0 0 {name=l16 lab=x1}
C {sg13g2_pr/rppd.sym} 610 200 0 0 {name=R4 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 680 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 170 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 610 230 0 0 {name=l18 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 550 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 170 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 480 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 820 40 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 890 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 10 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 800 40 0 0 {name=l22 lab=LP}
C {lab_pin.sym} 840 70 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 840 40 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 970 40 0 0 {name=R5 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 10 0 0 {name=l25 lab=Q2}
C {lab_pin.sym} 970 70 0 0 {name=l26 lab=x2}
C {sg13g2_pr/rppd.sym} 970 200 0 0 {name=R6 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 1040 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 170 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 970 230 0 0 {name=l28 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C3 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 910 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 170 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 840 230 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 40 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 1250 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 10 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 1160 40 0 0 {name=l32 lab=LN}
C {lab_pin.sym} 1200 70 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 1200 40 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 1330 40 0 0 {name=R7 w=0.5u l=37.13u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1400 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 10 0 0 {name=l35 lab=D}
C {lab_pin.sym} 1330 70 0 0 {name=l36 lab=x3}
C {sg13g2_pr/rppd.sym} 1330 200 0 0 {name=R8 w=0.5u l=78.46u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R2} 1400 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 170 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 1330 230 0 0 {name=l38 lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C4 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
T {same as C1} 1270 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 1200 230 0 0 {name=l40 lab=VSS}
