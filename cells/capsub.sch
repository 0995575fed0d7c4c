v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capsub.sch    Quarter-step cells of the integral and dither
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -370 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -340 0 0 {name=p3 lab=Q2}
C {ipin.sym} -280 -310 0 0 {name=p4 lab=Q1}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=Q0}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=D}
C {iopin.sym} -280 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -280 -190 0 0 {name=p8 lab=VSS}
T {Single-ended units alternate between LP and LN, so that the units that are on
load both sides alike. Each unit is driven from its own inverter between VDDA (bit high)
and the low level VL (bit low), after a pre-inverter that makes the bit non-inverting.} 100 -480 0 0 0.25 0.25 {}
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
T {Q0} 200 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=u0b}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=Q0}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VDDA}
T {twice the NMOS} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l15 lab=u0b}
C {lab_pin.sym} 180 400 0 0 {name=l16 lab=Q0}
C {lab_pin.sym} 220 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=VSS}
T {0.3 um: drives 2 fF of driver gates} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=x0}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=u0b}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=VDDA}
T {1.2 um: x settles with about 20 ps} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=x0}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=u0b}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=VL}
C {lab_pin.sym} 420 400 0 0 {name=l26 lab=VSS}
T {0.6 um: 1.6 k against the 33 k of the
capacitor at 4 GHz, so x stays near AC ground} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=x0}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=LP}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=x0}
C {lab_pin.sym} 620 300 0 0 {name=l30 lab=VSS}
T {minimum RF device on one side:
about a quarter of the fine step} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l31 lab=x0}
C {lab_pin.sym} 760 330 0 0 {name=l32 lab=VSS}
T {x to the capacitor} 780 290 0 0 0.2 0.2 {}
T {Q1} 960 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=u1b}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=Q1}
C {lab_pin.sym} 980 170 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l37 lab=u1b}
C {lab_pin.sym} 940 400 0 0 {name=l38 lab=Q1}
C {lab_pin.sym} 980 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 1140 200 0 0 {name=l42 lab=u1b}
C {lab_pin.sym} 1180 170 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 1140 400 0 0 {name=l46 lab=u1b}
C {lab_pin.sym} 1180 430 0 0 {name=l47 lab=VL}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1360 300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 1340 300 0 0 {name=l50 lab=LN}
C {lab_pin.sym} 1380 330 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 1380 300 0 0 {name=l52 lab=VSS}
T {same as the first unit} 1400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 1520 330 0 0 {name=l54 lab=VSS}
T {Q2} 1720 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 230 0 0 {name=l55 lab=u2b}
C {lab_pin.sym} 1700 200 0 0 {name=l56 lab=Q2}
C {lab_pin.sym} 1740 170 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1740 200 0 0 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l59 lab=u2b}
C {lab_pin.sym} 1700 400 0 0 {name=l60 lab=Q2}
C {lab_pin.sym} 1740 430 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1740 400 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l63 lab=x2}
C {lab_pin.sym} 1900 200 0 0 {name=l64 lab=u2b}
C {lab_pin.sym} 1940 170 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1940 200 0 0 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 1900 400 0 0 {name=l68 lab=u2b}
C {lab_pin.sym} 1940 430 0 0 {name=l69 lab=VL}
C {lab_pin.sym} 1940 400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 300 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 270 0 0 {name=l71 lab=x2}
C {lab_pin.sym} 2100 300 0 0 {name=l72 lab=LP}
C {lab_pin.sym} 2140 330 0 0 {name=l73 lab=x2}
C {lab_pin.sym} 2140 300 0 0 {name=l74 lab=VSS}
T {same as the first unit} 2160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 270 0 0 {name=l75 lab=x2}
C {lab_pin.sym} 2280 330 0 0 {name=l76 lab=VSS}
T {D} 2480 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 200 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 0 {name=l77 lab=u3b}
C {lab_pin.sym} 2460 200 0 0 {name=l78 lab=D}
C {lab_pin.sym} 2500 170 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 2500 200 0 0 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l81 lab=u3b}
C {lab_pin.sym} 2460 400 0 0 {name=l82 lab=D}
C {lab_pin.sym} 2500 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2500 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 200 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 230 0 0 {name=l85 lab=x3}
C {lab_pin.sym} 2660 200 0 0 {name=l86 lab=u3b}
C {lab_pin.sym} 2700 170 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2700 200 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l89 lab=x3}
C {lab_pin.sym} 2660 400 0 0 {name=l90 lab=u3b}
C {lab_pin.sym} 2700 430 0 0 {name=l91 lab=VL}
C {lab_pin.sym} 2700 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2880 300 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=l93 lab=x3}
C {lab_pin.sym} 2860 300 0 0 {name=l94 lab=LN}
C {lab_pin.sym} 2900 330 0 0 {name=l95 lab=x3}
C {lab_pin.sym} 2900 300 0 0 {name=l96 lab=VSS}
T {same as the first unit} 2920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3040 300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3040 270 0 0 {name=l97 lab=x3}
C {lab_pin.sym} 3040 330 0 0 {name=l98 lab=VSS}
