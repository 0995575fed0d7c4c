v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dcocore.sch    NMOS cross-coupled pair with mirrored tail
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {iopin.sym} -280 -240 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -280 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -280 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.26u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=LN}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VSS}
T {twice minimum length for flicker noise,
40 um to steer the whole tail at the low-band swing} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M2 l=0.26u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l5 lab=LN}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=LP}
C {lab_pin.sym} 320 -120 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -150 0 0 {name=l8 lab=VSS}
T {matches M1} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.5u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {80 units of M4: 4 mA from 50 uA} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {mirror input, long for matching} 340 50 0 0 0.2 0.2 {}
