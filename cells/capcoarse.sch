v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capcoarse.sch    Fixed MIM and 4-bit binary switched MIM bank
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=C3}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=C2}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=C1}
C {ipin.sym} -280 -150 0 0 {name=p6 lab=C0}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -280 -90 0 0 {name=p8 lab=VSS}
T {A bit high lifts the switch terminals to VDD through the rppd pair, so the switch
(gate on VDDA) opens and the frequency rises. Its terminals then sit at VDD and
follow the swing, which keeps every gate voltage near the swing alone.} 100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 60 0 0 {name=C1 model=cap_cmim w=20.2u l=20.2u m=1 spiceprefix=X}
C {lab_pin.sym} -200 30 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -200 90 0 0 {name=l2 lab=LN}
T {fixed part of the tank,
sets the lowest band} -180 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C2 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l3 lab=LP}
C {lab_pin.sym} 100 90 0 0 {name=l4 lab=a0}
T {47 fF unit, about 35 MHz a step} 120 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=C3 model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
T {same as C2} 170 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 230 0 0 {name=l5 lab=LN}
C {lab_pin.sym} 100 290 0 0 {name=l6 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 160 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 230 160 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 270 190 0 0 {name=l9 lab=b0}
C {lab_pin.sym} 270 160 0 0 {name=l10 lab=VSS}
T {12 um a unit: wider costs top-band
range, narrower costs band-0 swing} 290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=R1 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=C0}
C {lab_pin.sym} 400 90 0 0 {name=l12 lab=a0}
T {20 k: small load on the
open switch, band search is slow} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=R2 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 470 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 230 0 0 {name=l13 lab=C0}
C {lab_pin.sym} 400 290 0 0 {name=l14 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=C4 model=cap_cmim w=5.6u l=5.6u m=2 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=LP}
C {lab_pin.sym} 520 90 0 0 {name=l16 lab=a1}
T {2 units} 540 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C5 model=cap_cmim w=5.6u l=5.6u m=2 spiceprefix=X}
T {same as C4} 590 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 230 0 0 {name=l17 lab=LN}
C {lab_pin.sym} 520 290 0 0 {name=l18 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 160 0 0 {name=M2 l=0.13u w=12u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 130 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 650 160 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 690 190 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 690 160 0 0 {name=l22 lab=VSS}
T {2 units} 710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 60 0 0 {name=R3 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=C1}
C {lab_pin.sym} 820 90 0 0 {name=l24 lab=a1}
C {sg13g2_pr/rppd.sym} 820 260 0 0 {name=R4 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 890 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=C1}
C {lab_pin.sym} 820 290 0 0 {name=l26 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 940 60 0 0 {name=C6 model=cap_cmim w=5.6u l=5.6u m=4 spiceprefix=X}
C {lab_pin.sym} 940 30 0 0 {name=l27 lab=LP}
C {lab_pin.sym} 940 90 0 0 {name=l28 lab=a2}
T {4 units} 960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 260 0 0 {name=C7 model=cap_cmim w=5.6u l=5.6u m=4 spiceprefix=X}
T {same as C6} 1010 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 230 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 940 290 0 0 {name=l30 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 160 0 0 {name=M3 l=0.13u w=12u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 130 0 0 {name=l31 lab=a2}
C {lab_pin.sym} 1070 160 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 1110 190 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 1110 160 0 0 {name=l34 lab=VSS}
T {4 units} 1130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 60 0 0 {name=R5 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l35 lab=C2}
C {lab_pin.sym} 1240 90 0 0 {name=l36 lab=a2}
C {sg13g2_pr/rppd.sym} 1240 260 0 0 {name=R6 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1310 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 230 0 0 {name=l37 lab=C2}
C {lab_pin.sym} 1240 290 0 0 {name=l38 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1360 60 0 0 {name=C8 model=cap_cmim w=5.6u l=5.6u m=8 spiceprefix=X}
C {lab_pin.sym} 1360 30 0 0 {name=l39 lab=LP}
C {lab_pin.sym} 1360 90 0 0 {name=l40 lab=a3}
T {8 units} 1380 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 260 0 0 {name=C9 model=cap_cmim w=5.6u l=5.6u m=8 spiceprefix=X}
T {same as C8} 1430 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 230 0 0 {name=l41 lab=LN}
C {lab_pin.sym} 1360 290 0 0 {name=l42 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 160 0 0 {name=M4 l=0.13u w=12u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 130 0 0 {name=l43 lab=a3}
C {lab_pin.sym} 1490 160 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 1530 190 0 0 {name=l45 lab=b3}
C {lab_pin.sym} 1530 160 0 0 {name=l46 lab=VSS}
T {8 units} 1550 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 60 0 0 {name=R7 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1730 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 30 0 0 {name=l47 lab=C3}
C {lab_pin.sym} 1660 90 0 0 {name=l48 lab=a3}
C {sg13g2_pr/rppd.sym} 1660 260 0 0 {name=R8 w=0.5u l=39.09u b=0 m=1 model=rppd body=VSS spiceprefix=X}
T {same as R1} 1730 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 230 0 0 {name=l49 lab=C3}
C {lab_pin.sym} 1660 290 0 0 {name=l50 lab=b3}
