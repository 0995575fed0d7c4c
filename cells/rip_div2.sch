v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rip_div2.sch    TSPC divide-by-two of the monitor counter
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {OUT holds the inverse of the count bit and toggles on each rising CK.
The next stage is clocked by OUT and advances when MON falls.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -210 0 0 {name=p1 lab=CK}
C {ipin.sym} -280 -180 0 0 {name=p2 lab=CLR}
C {opin.sym} -280 -150 0 0 {name=p3 lab=OUT}
C {opin.sym} -280 -120 0 0 {name=p4 lab=MON}
C {iopin.sym} -280 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 90 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 90 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 90 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first stage, x = not OUT while CK is low} 130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 90 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 90 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 120 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 90 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 90 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 60 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 90 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 90 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 90 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 90 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1280 120 0 1 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 90 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharge while CK is low} 1390 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 380 0 1 {name=l19 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 350 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {evaluate on the rising CK} 130 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 350 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 320 0 1 {name=l21 sig_type=std_logic lab=y1}
C {lab_pin.sym} 400 350 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 380 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 350 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 320 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 350 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 380 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 350 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {output stage, drives while CK is high} 970 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 350 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 350 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 380 0 1 {name=l31 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 610 0 0 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 640 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 610 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 610 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 580 0 1 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 610 0 0 {name=l38 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 440 640 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 610 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {clear pulls y low, so OUT is high
and MON low} 550 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 610 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 580 0 1 {name=l41 sig_type=std_logic lab=MON}
C {lab_pin.sym} 820 610 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 640 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 610 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {static count bit} 970 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 610 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 580 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 610 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 640 0 1 {name=l47 sig_type=std_logic lab=MON}
C {lab_pin.sym} 1280 610 0 1 {name=l48 sig_type=std_logic lab=VDD}
