v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capfine.sch    7-bit binary MOS-capacitor fine bank
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=F6}
C {ipin.sym} -280 -210 0 0 {name=p4 lab=F5}
C {ipin.sym} -280 -180 0 0 {name=p5 lab=F4}
C {ipin.sym} -280 -150 0 0 {name=p6 lab=F3}
C {ipin.sym} -280 -120 0 0 {name=p7 lab=F2}
C {ipin.sym} -280 -90 0 0 {name=p8 lab=F1}
C {ipin.sym} -280 -60 0 0 {name=p9 lab=F0}
C {iopin.sym} -280 -30 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -280 0 0 0 {name=p11 lab=VSS}
T {Each bit holds 2^(k+1) unit MOS capacitors on each side with gates on the tank and
source and drain on x<k>. The pair cancels the fundamental on x<k>. A low code pulls
x<k> to about VDD/3 only, to keep the gate-source voltage under 1.65 V at the largest
swing. The bottom leg is rb less 1 k, the code buffer's own resistance.
The capacitors rectify some of the tank's second harmonic onto x<k>, which weakens
bits 5 and 6. Bits 0 to 4 carry a MIM pad that gives them the time constant of
bits 5 and 6 and holds their ripple low, and their top legs are trimmed, with the
loads of the loop on the tank, so that every device gives the same step.} 100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l1 lab=x0}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=LP}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 120 40 0 0 {name=l4 lab=VSS}
T {minimum RF device: 0.55 fF step,
two a side make the 1 MHz step} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 200 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=x0}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=LN}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=x0}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=R1 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 10 0 0 {name=l9 lab=F0}
C {lab_pin.sym} 250 70 0 0 {name=l10 lab=x0}
T {rb 32 k less 1 k} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=R2 w=0.5u l=102.68u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 250 230 0 0 {name=l12 lab=x0}
T {52.3 k, trimmed} 270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=C1 model=cap_cmim w=8.98u l=8.98u m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 360 230 0 0 {name=l14 lab=VSS}
T {pads x0 to the time constant
of bits 5 and 6, about 2.5 ns} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 40 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 440 40 0 0 {name=l16 lab=LP}
C {lab_pin.sym} 480 70 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=VSS}
T {4 units} 500 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 200 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 440 200 0 0 {name=l20 lab=LN}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 610 40 0 0 {name=R3 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 610 10 0 0 {name=l23 lab=F1}
C {lab_pin.sym} 610 70 0 0 {name=l24 lab=x1}
C {sg13g2_pr/rppd.sym} 610 200 0 0 {name=R4 w=0.5u l=102.68u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 610 170 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 610 230 0 0 {name=l26 lab=x1}
T {52.3 k, trimmed} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C2 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {pads x1 to the time constant of bits 5 and 6} 790 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 720 230 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 820 40 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 10 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 800 40 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 840 70 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 840 40 0 0 {name=l32 lab=VSS}
T {8 units} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 820 200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 800 200 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 840 230 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 840 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 970 40 0 0 {name=R5 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 970 10 0 0 {name=l37 lab=F2}
C {lab_pin.sym} 970 70 0 0 {name=l38 lab=x2}
C {sg13g2_pr/rppd.sym} 970 200 0 0 {name=R6 w=0.5u l=104.06u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 970 170 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 970 230 0 0 {name=l40 lab=x2}
T {53.0 k, trimmed} 990 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=C3 model=cap_cmim w=8.6u l=8.6u m=1 spiceprefix=X}
T {pads x2, as C2} 1150 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 170 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1080 230 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 40 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 10 0 0 {name=l43 lab=x3}
C {lab_pin.sym} 1160 40 0 0 {name=l44 lab=LP}
C {lab_pin.sym} 1200 70 0 0 {name=l45 lab=x3}
C {lab_pin.sym} 1200 40 0 0 {name=l46 lab=VSS}
T {16 units} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l47 lab=x3}
C {lab_pin.sym} 1160 200 0 0 {name=l48 lab=LN}
C {lab_pin.sym} 1200 230 0 0 {name=l49 lab=x3}
C {lab_pin.sym} 1200 200 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 1330 40 0 0 {name=R7 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1330 10 0 0 {name=l51 lab=F3}
C {lab_pin.sym} 1330 70 0 0 {name=l52 lab=x3}
C {sg13g2_pr/rppd.sym} 1330 200 0 0 {name=R8 w=0.5u l=107.40u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1330 170 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1330 230 0 0 {name=l54 lab=x3}
T {54.7 k, trimmed} 1350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C4 model=cap_cmim w=8.08u l=8.08u m=1 spiceprefix=X}
T {pads x3, as C2} 1510 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 170 0 0 {name=l55 lab=x3}
C {lab_pin.sym} 1440 230 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1540 40 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 10 0 0 {name=l57 lab=x4}
C {lab_pin.sym} 1520 40 0 0 {name=l58 lab=LP}
C {lab_pin.sym} 1560 70 0 0 {name=l59 lab=x4}
C {lab_pin.sym} 1560 40 0 0 {name=l60 lab=VSS}
T {32 units} 1580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1540 200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l61 lab=x4}
C {lab_pin.sym} 1520 200 0 0 {name=l62 lab=LN}
C {lab_pin.sym} 1560 230 0 0 {name=l63 lab=x4}
C {lab_pin.sym} 1560 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} 1690 40 0 0 {name=R9 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1690 10 0 0 {name=l65 lab=F4}
C {lab_pin.sym} 1690 70 0 0 {name=l66 lab=x4}
C {sg13g2_pr/rppd.sym} 1690 200 0 0 {name=R10 w=0.5u l=113.11u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1690 170 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1690 230 0 0 {name=l68 lab=x4}
T {57.6 k, trimmed} 1710 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C5 model=cap_cmim w=6.98u l=6.98u m=1 spiceprefix=X}
T {pads x4, as C2} 1870 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=x4}
C {lab_pin.sym} 1800 230 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 40 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=64 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 10 0 0 {name=l71 lab=x5}
C {lab_pin.sym} 1880 40 0 0 {name=l72 lab=LP}
C {lab_pin.sym} 1920 70 0 0 {name=l73 lab=x5}
C {lab_pin.sym} 1920 40 0 0 {name=l74 lab=VSS}
T {64 units} 1940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 200 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=64 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l75 lab=x5}
C {lab_pin.sym} 1880 200 0 0 {name=l76 lab=LN}
C {lab_pin.sym} 1920 230 0 0 {name=l77 lab=x5}
C {lab_pin.sym} 1920 200 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/rppd.sym} 2050 40 0 0 {name=R11 w=0.5u l=60.75u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2050 10 0 0 {name=l79 lab=F5}
C {lab_pin.sym} 2050 70 0 0 {name=l80 lab=x5}
C {sg13g2_pr/rppd.sym} 2050 200 0 0 {name=R12 w=0.5u l=124.92u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2050 170 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 2050 230 0 0 {name=l82 lab=x5}
T {63.6 k, trimmed} 2070 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2260 40 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=128 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 10 0 0 {name=l83 lab=x6}
C {lab_pin.sym} 2240 40 0 0 {name=l84 lab=LP}
C {lab_pin.sym} 2280 70 0 0 {name=l85 lab=x6}
C {lab_pin.sym} 2280 40 0 0 {name=l86 lab=VSS}
T {128 units} 2300 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2260 200 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=128 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l87 lab=x6}
C {lab_pin.sym} 2240 200 0 0 {name=l88 lab=LN}
C {lab_pin.sym} 2280 230 0 0 {name=l89 lab=x6}
C {lab_pin.sym} 2280 200 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/rppd.sym} 2410 40 0 0 {name=R13 w=0.5u l=29.25u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2410 10 0 0 {name=l91 lab=F6}
C {lab_pin.sym} 2410 70 0 0 {name=l92 lab=x6}
T {rb 16 k less 1 k} 2430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2410 200 0 0 {name=R14 w=0.5u l=62.72u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2410 170 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 2410 230 0 0 {name=l94 lab=x6}
T {2 rb} 2430 150 0 0 0.2 0.2 {}
