v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cnt_back.sch    TSPC precharged stage and output latch
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
T {Q takes the level that X held at the rising CK edge.
Q is dynamic while CK is low.} -360 -330 0 0 0.25 0.25 {}
C {ipin.sym} -340 -200 0 0 {name=p1 lab=X}
C {ipin.sym} -340 -170 0 0 {name=p2 lab=CK}
C {opin.sym} -340 -140 0 0 {name=p3 lab=Q}
C {iopin.sym} -340 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -80 0 0 {name=p5 lab=VSS}
T {Precharged stage} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge only, kept small for the clock load} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {fast discharge of y limits the dip on Q} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as M2} 70 340 0 0 0.2 0.2 {}
T {Output latch} 320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 30 0 1 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {restores Q after the dip} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 180 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 340 180 0 0 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 210 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {weak, so Q dips little while y discharges} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 340 360 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as M5} 430 340 0 0 0.2 0.2 {}
