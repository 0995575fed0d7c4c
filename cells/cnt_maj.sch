v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cnt_maj.sch    Inverting majority gate for the compare chains
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
T {Y is low when two or more inputs are high (mirror adder carry).} -360 -330 0 0 0.25 0.25 {}
C {ipin.sym} -340 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -340 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -340 -140 0 0 {name=p3 lab=C}
C {opin.sym} -340 -110 0 0 {name=p4 lab=Y}
C {iopin.sym} -340 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 -50 0 0 {name=p6 lab=VSS}
T {Pull-down} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two in series at most} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same as M1} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as M1} 70 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as M1} 70 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as M1} 70 700 0 0 0.2 0.2 {}
T {Pull-up} 320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 30 0 1 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {two in series, twice the NMOS} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 180 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 180 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 210 0 1 {name=l27 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 180 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as M6} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 360 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 340 360 0 0 {name=l30 sig_type=std_logic lab=C}
C {lab_pin.sym} 380 390 0 1 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 360 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same as M6} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 540 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 540 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 570 0 1 {name=l35 sig_type=std_logic lab=n4}
C {lab_pin.sym} 380 540 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {same as M6} 430 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l37 sig_type=std_logic lab=n4}
C {lab_pin.sym} 340 720 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 750 0 1 {name=l39 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 720 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {same as M6} 430 700 0 0 0.2 0.2 {}
