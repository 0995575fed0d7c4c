v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capprop.sch    Proportional units, unit 0 gated by PW
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -370 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -340 0 0 {name=p3 lab=P7}
C {ipin.sym} -280 -310 0 0 {name=p4 lab=P6}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=P5}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=P4}
C {ipin.sym} -280 -220 0 0 {name=p7 lab=P3}
C {ipin.sym} -280 -190 0 0 {name=p8 lab=P2}
C {ipin.sym} -280 -160 0 0 {name=p9 lab=P1}
C {ipin.sym} -280 -130 0 0 {name=p10 lab=P0}
C {ipin.sym} -280 -100 0 0 {name=p11 lab=PW}
C {iopin.sym} -280 -70 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -280 -40 0 0 {name=p13 lab=VSS}
T {Units alternate between LP and LN. Unit 0 follows P0 AND PW: a NAND takes the
place of its pre-inverter, so it acts within one F4 period. Each unit is driven from its own
inverter between VDDA (bit high) and the low level VL (bit low).} 100 -480 0 0 0.25 0.25 {}
T {Low level} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -250 200 0 0 {name=R1 w=0.5u l=60.2u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -250 170 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -250 230 0 0 {name=l2 lab=VL}
T {31 k: VL = 0.28 VDDA, as in capfine} -230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 400 0 0 {name=R2 w=0.5u l=23.4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -250 370 0 0 {name=l3 lab=VL}
C {lab_pin.sym} -250 430 0 0 {name=l4 lab=VSS}
T {12 k} -230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 600 0 0 {name=M1 l=10u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 570 0 0 {name=l5 lab=VL}
C {lab_pin.sym} -270 600 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} -230 630 0 0 {name=l7 lab=VL}
C {lab_pin.sym} -230 600 0 0 {name=l8 lab=VSS}
T {9 pF from VL to VDDA:
a unit moves VL by under 0.2 mV} -210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l9 lab=VL}
C {lab_pin.sym} -100 430 0 0 {name=l10 lab=VSS}
T {VL to every driver} -80 390 0 0 0.2 0.2 {}
T {P0} 200 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=u0b}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=P0}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=VDDA}
T {NAND of P0 and PW, 0.6 um throughout} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=u0b}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=PW}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 320 100 0 0 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l19 lab=u0b}
C {lab_pin.sym} 180 330 0 0 {name=l20 lab=P0}
C {lab_pin.sym} 220 360 0 0 {name=l21 lab=n0}
C {lab_pin.sym} 220 330 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l23 lab=n0}
C {lab_pin.sym} 180 450 0 0 {name=l24 lab=PW}
C {lab_pin.sym} 220 480 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 220 450 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=x0}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=u0b}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=VDDA}
T {1.2 um: x settles with about 20 ps} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l31 lab=x0}
C {lab_pin.sym} 380 400 0 0 {name=l32 lab=u0b}
C {lab_pin.sym} 420 430 0 0 {name=l33 lab=VL}
C {lab_pin.sym} 420 400 0 0 {name=l34 lab=VSS}
T {0.6 um: 1.6 k against the 33 k of the
capacitor at 4 GHz, so x stays near AC ground} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=x0}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=LP}
C {lab_pin.sym} 620 330 0 0 {name=l37 lab=x0}
C {lab_pin.sym} 620 300 0 0 {name=l38 lab=VSS}
T {minimum RF device on one side:
about a quarter of the fine step} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l39 lab=x0}
C {lab_pin.sym} 760 330 0 0 {name=l40 lab=VSS}
T {x to the capacitor} 780 290 0 0 0.2 0.2 {}
T {P1} 960 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 lab=u1b}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=P1}
C {lab_pin.sym} 980 170 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l45 lab=u1b}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 980 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 1140 200 0 0 {name=l50 lab=u1b}
C {lab_pin.sym} 1180 170 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 1140 400 0 0 {name=l54 lab=u1b}
C {lab_pin.sym} 1180 430 0 0 {name=l55 lab=VL}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1360 300 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 1340 300 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 1380 330 0 0 {name=l59 lab=x1}
C {lab_pin.sym} 1380 300 0 0 {name=l60 lab=VSS}
T {same as the first unit} 1400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=x1}
C {lab_pin.sym} 1520 330 0 0 {name=l62 lab=VSS}
T {P2} 1720 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 230 0 0 {name=l63 lab=u2b}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=P2}
C {lab_pin.sym} 1740 170 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1740 200 0 0 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l67 lab=u2b}
C {lab_pin.sym} 1700 400 0 0 {name=l68 lab=P2}
C {lab_pin.sym} 1740 430 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1740 400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l71 lab=x2}
C {lab_pin.sym} 1900 200 0 0 {name=l72 lab=u2b}
C {lab_pin.sym} 1940 170 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 1940 200 0 0 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l75 lab=x2}
C {lab_pin.sym} 1900 400 0 0 {name=l76 lab=u2b}
C {lab_pin.sym} 1940 430 0 0 {name=l77 lab=VL}
C {lab_pin.sym} 1940 400 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 300 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 270 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 2100 300 0 0 {name=l80 lab=LP}
C {lab_pin.sym} 2140 330 0 0 {name=l81 lab=x2}
C {lab_pin.sym} 2140 300 0 0 {name=l82 lab=VSS}
T {same as the first unit} 2160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 270 0 0 {name=l83 lab=x2}
C {lab_pin.sym} 2280 330 0 0 {name=l84 lab=VSS}
T {P3} 2480 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 200 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 0 {name=l85 lab=u3b}
C {lab_pin.sym} 2460 200 0 0 {name=l86 lab=P3}
C {lab_pin.sym} 2500 170 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2500 200 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l89 lab=u3b}
C {lab_pin.sym} 2460 400 0 0 {name=l90 lab=P3}
C {lab_pin.sym} 2500 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2500 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 200 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 230 0 0 {name=l93 lab=x3}
C {lab_pin.sym} 2660 200 0 0 {name=l94 lab=u3b}
C {lab_pin.sym} 2700 170 0 0 {name=l95 lab=VDDA}
C {lab_pin.sym} 2700 200 0 0 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l97 lab=x3}
C {lab_pin.sym} 2660 400 0 0 {name=l98 lab=u3b}
C {lab_pin.sym} 2700 430 0 0 {name=l99 lab=VL}
C {lab_pin.sym} 2700 400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2880 300 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=l101 lab=x3}
C {lab_pin.sym} 2860 300 0 0 {name=l102 lab=LN}
C {lab_pin.sym} 2900 330 0 0 {name=l103 lab=x3}
C {lab_pin.sym} 2900 300 0 0 {name=l104 lab=VSS}
T {same as the first unit} 2920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3040 300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3040 270 0 0 {name=l105 lab=x3}
C {lab_pin.sym} 3040 330 0 0 {name=l106 lab=VSS}
T {P4} 3240 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 230 0 0 {name=l107 lab=u4b}
C {lab_pin.sym} 3220 200 0 0 {name=l108 lab=P4}
C {lab_pin.sym} 3260 170 0 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 3260 200 0 0 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 400 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 370 0 0 {name=l111 lab=u4b}
C {lab_pin.sym} 3220 400 0 0 {name=l112 lab=P4}
C {lab_pin.sym} 3260 430 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 3260 400 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 200 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 230 0 0 {name=l115 lab=x4}
C {lab_pin.sym} 3420 200 0 0 {name=l116 lab=u4b}
C {lab_pin.sym} 3460 170 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 3460 200 0 0 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 400 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 370 0 0 {name=l119 lab=x4}
C {lab_pin.sym} 3420 400 0 0 {name=l120 lab=u4b}
C {lab_pin.sym} 3460 430 0 0 {name=l121 lab=VL}
C {lab_pin.sym} 3460 400 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3640 300 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 270 0 0 {name=l123 lab=x4}
C {lab_pin.sym} 3620 300 0 0 {name=l124 lab=LP}
C {lab_pin.sym} 3660 330 0 0 {name=l125 lab=x4}
C {lab_pin.sym} 3660 300 0 0 {name=l126 lab=VSS}
T {same as the first unit} 3680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 270 0 0 {name=l127 lab=x4}
C {lab_pin.sym} 3800 330 0 0 {name=l128 lab=VSS}
T {P5} 4000 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 0 {name=l129 lab=u5b}
C {lab_pin.sym} 3980 200 0 0 {name=l130 lab=P5}
C {lab_pin.sym} 4020 170 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 4020 200 0 0 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l133 lab=u5b}
C {lab_pin.sym} 3980 400 0 0 {name=l134 lab=P5}
C {lab_pin.sym} 4020 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 4020 400 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l137 lab=x5}
C {lab_pin.sym} 4180 200 0 0 {name=l138 lab=u5b}
C {lab_pin.sym} 4220 170 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 4220 200 0 0 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l141 lab=x5}
C {lab_pin.sym} 4180 400 0 0 {name=l142 lab=u5b}
C {lab_pin.sym} 4220 430 0 0 {name=l143 lab=VL}
C {lab_pin.sym} 4220 400 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 300 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l145 lab=x5}
C {lab_pin.sym} 4380 300 0 0 {name=l146 lab=LN}
C {lab_pin.sym} 4420 330 0 0 {name=l147 lab=x5}
C {lab_pin.sym} 4420 300 0 0 {name=l148 lab=VSS}
T {same as the first unit} 4440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4560 300 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4560 270 0 0 {name=l149 lab=x5}
C {lab_pin.sym} 4560 330 0 0 {name=l150 lab=VSS}
T {P6} 4760 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 200 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 230 0 0 {name=l151 lab=u6b}
C {lab_pin.sym} 4740 200 0 0 {name=l152 lab=P6}
C {lab_pin.sym} 4780 170 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 4780 200 0 0 {name=l154 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 400 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 370 0 0 {name=l155 lab=u6b}
C {lab_pin.sym} 4740 400 0 0 {name=l156 lab=P6}
C {lab_pin.sym} 4780 430 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 4780 400 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 200 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 230 0 0 {name=l159 lab=x6}
C {lab_pin.sym} 4940 200 0 0 {name=l160 lab=u6b}
C {lab_pin.sym} 4980 170 0 0 {name=l161 lab=VDDA}
C {lab_pin.sym} 4980 200 0 0 {name=l162 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 400 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 370 0 0 {name=l163 lab=x6}
C {lab_pin.sym} 4940 400 0 0 {name=l164 lab=u6b}
C {lab_pin.sym} 4980 430 0 0 {name=l165 lab=VL}
C {lab_pin.sym} 4980 400 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5160 300 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 270 0 0 {name=l167 lab=x6}
C {lab_pin.sym} 5140 300 0 0 {name=l168 lab=LP}
C {lab_pin.sym} 5180 330 0 0 {name=l169 lab=x6}
C {lab_pin.sym} 5180 300 0 0 {name=l170 lab=VSS}
T {same as the first unit} 5200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5320 300 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5320 270 0 0 {name=l171 lab=x6}
C {lab_pin.sym} 5320 330 0 0 {name=l172 lab=VSS}
T {P7} 5520 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 200 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 230 0 0 {name=l173 lab=u7b}
C {lab_pin.sym} 5500 200 0 0 {name=l174 lab=P7}
C {lab_pin.sym} 5540 170 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 5540 200 0 0 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 400 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 370 0 0 {name=l177 lab=u7b}
C {lab_pin.sym} 5500 400 0 0 {name=l178 lab=P7}
C {lab_pin.sym} 5540 430 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 5540 400 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 200 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 230 0 0 {name=l181 lab=x7}
C {lab_pin.sym} 5700 200 0 0 {name=l182 lab=u7b}
C {lab_pin.sym} 5740 170 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 5740 200 0 0 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 400 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 370 0 0 {name=l185 lab=x7}
C {lab_pin.sym} 5700 400 0 0 {name=l186 lab=u7b}
C {lab_pin.sym} 5740 430 0 0 {name=l187 lab=VL}
C {lab_pin.sym} 5740 400 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5920 300 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 270 0 0 {name=l189 lab=x7}
C {lab_pin.sym} 5900 300 0 0 {name=l190 lab=LN}
C {lab_pin.sym} 5940 330 0 0 {name=l191 lab=x7}
C {lab_pin.sym} 5940 300 0 0 {name=l192 lab=VSS}
T {same as the first unit} 5960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6080 300 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6080 270 0 0 {name=l193 lab=x7}
C {lab_pin.sym} 6080 330 0 0 {name=l194 lab=VSS}
