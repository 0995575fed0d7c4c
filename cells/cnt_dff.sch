v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cnt_dff.sch    Inverting TSPC flop, rising edge
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
C {ipin.sym} -340 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -340 -170 0 0 {name=p2 lab=CK}
C {opin.sym} -340 -140 0 0 {name=p3 lab=QB}
C {iopin.sym} -340 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -80 0 0 {name=p5 lab=VSS}
T {Input latch} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {two PMOS in series, twice the NMOS} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as M1} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {near minimum, single device} 70 340 0 0 0.2 0.2 {}
T {Back end} 320 -120 0 0 0.3 0.3 {}
C {cnt_back.sym} 360 0 0 0 {name=xback}
C {lab_pin.sym} 280 -50 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -30 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 -50 0 1 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 -10 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 10 0 0 {name=l17 sig_type=std_logic lab=VSS}
