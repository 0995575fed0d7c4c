v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmlbuf.sch    CML buffer between tank and output path
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {The inputs sit at VDD with up to 0.6 V a side, so the gate of the conducting
device reaches VDD + 0.6 V while its drain falls to about 0.2 V. The swing is limited
by the tail running into triode, which keeps that gate-drain voltage below 1.6 V.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=LP}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -280 -80 0 0 {name=p4 lab=OP}
C {opin.sym} -280 -50 0 0 {name=p5 lab=ON}
C {iopin.sym} -280 -20 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 10 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {switches fully at 0.45 V a side
2.5 um fingers keep gate R low} 130 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=M2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l5 sig_type=std_logic lab=ON}
C {lab_pin.sym} 400 160 0 0 {name=l6 sig_type=std_logic lab=LN}
C {lab_pin.sym} 440 190 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=R1 w=2u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 190 0 1 {name=l10 sig_type=std_logic lab=OP}
T {555 Ohm, about 1 V swing, so
cml2cmos switches at ss and -40 C} 970 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 160 0 0 {name=R2 w=2u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 190 0 1 {name=l12 sig_type=std_logic lab=ON}
T {matches R1} 1390 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {diode for the 50 uA input} 130 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=M4 l=1u w=4u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 420 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 440 450 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 420 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {40 units of M3, 2.0 mA} 550 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 840 450 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {0.34 pF, keeps the 8 GHz tail
ripple off the mirror gate} 970 390 0 0 0.2 0.2 {}
