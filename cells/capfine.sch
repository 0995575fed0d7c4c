v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capfine.sch    Segmented MOS-capacitor fine bank with rail drivers
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -370 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -340 0 0 {name=p3 lab=T6}
C {ipin.sym} -280 -310 0 0 {name=p4 lab=T5}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=T4}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=T3}
C {ipin.sym} -280 -220 0 0 {name=p7 lab=T2}
C {ipin.sym} -280 -190 0 0 {name=p8 lab=T1}
C {ipin.sym} -280 -160 0 0 {name=p9 lab=T0}
C {ipin.sym} -280 -130 0 0 {name=p10 lab=F3}
C {ipin.sym} -280 -100 0 0 {name=p11 lab=F2}
C {ipin.sym} -280 -70 0 0 {name=p12 lab=F1}
C {ipin.sym} -280 -40 0 0 {name=p13 lab=F0}
C {iopin.sym} -280 -10 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -280 20 0 0 {name=p15 lab=VSS}
T {Each bit drives a pair of MOS capacitors, gates on LP and LN, from its own inverter
between VDDA (bit high, capacitors depleted) and the shared low level VL (bit low, inverted).
A pre-inverter on VDDA makes the bit non-inverting. The seven T cells are identical and
carry 16 steps each, F3 to F0 carry 8, 4, 2 and 1. Every capacitor has L = 0.3 um except F0.} 100 -480 0 0 0.25 0.25 {}
T {Low level} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -250 200 0 0 {name=R1 w=1u l=27.5u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -250 170 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -250 230 0 0 {name=l2 lab=VL}
T {7.1 k: VL = 0.28 VDDA. The largest gate-source voltage,
at the top band with a unit on, is then about 1.58 V at ff_cold} -230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 400 0 0 {name=R2 w=1u l=10.7u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -250 370 0 0 {name=l3 lab=VL}
C {lab_pin.sym} -250 430 0 0 {name=l4 lab=VSS}
T {2.8 k: with R1, 2 k and 120 uA} -230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 600 0 0 {name=M1 l=10u w=10u ng=1 m=65 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 570 0 0 {name=l5 lab=VL}
C {lab_pin.sym} -270 600 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} -230 630 0 0 {name=l7 lab=VL}
C {lab_pin.sym} -230 600 0 0 {name=l8 lab=VSS}
T {100 pF from VL to VDDA:
a carry moves VL by under 1 mV} -210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l9 lab=VL}
C {lab_pin.sym} -100 430 0 0 {name=l10 lab=VSS}
T {VL to every driver} -80 390 0 0 0.2 0.2 {}
T {T6} 200 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=t6b}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=T6}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VDDA}
T {twice the NMOS} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l15 lab=t6b}
C {lab_pin.sym} 180 400 0 0 {name=l16 lab=T6}
C {lab_pin.sym} 220 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=VSS}
T {0.6 um: drives 15 fF of driver gates} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=xt6}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=t6b}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=VDDA}
T {4 um: about 500 ohm to VDDA} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=xt6}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=t6b}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=VL}
C {lab_pin.sym} 420 400 0 0 {name=l26 lab=VSS}
T {3 um: about 400 ohm to VL. The capacitors invert
as x falls, so the pull-down sets the settling} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 200 0 0 {name=M6 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l27 lab=xt6}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=LP}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=xt6}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=VSS}
T {8 fingers of 0.29 um, one side of
a 16-step cell. L 0.3 um holds the dl
mismatch of a cell near 0.08 step} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 400 0 0 {name=M7 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=xt6}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=LN}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=xt6}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=VSS}
T {as the LP capacitor, on LN. The pair
cancels the fundamental on x} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l35 lab=xt6}
C {lab_pin.sym} 760 330 0 0 {name=l36 lab=VSS}
T {x to both capacitors} 780 290 0 0 0.2 0.2 {}
T {T5} 960 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=t5b}
C {lab_pin.sym} 940 200 0 0 {name=l38 lab=T5}
C {lab_pin.sym} 980 170 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l41 lab=t5b}
C {lab_pin.sym} 940 400 0 0 {name=l42 lab=T5}
C {lab_pin.sym} 980 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l45 lab=xt5}
C {lab_pin.sym} 1140 200 0 0 {name=l46 lab=t5b}
C {lab_pin.sym} 1180 170 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l49 lab=xt5}
C {lab_pin.sym} 1140 400 0 0 {name=l50 lab=t5b}
C {lab_pin.sym} 1180 430 0 0 {name=l51 lab=VL}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1360 200 0 0 {name=M12 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l53 lab=xt5}
C {lab_pin.sym} 1340 200 0 0 {name=l54 lab=LP}
C {lab_pin.sym} 1380 230 0 0 {name=l55 lab=xt5}
C {lab_pin.sym} 1380 200 0 0 {name=l56 lab=VSS}
T {same as T6} 1400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1360 400 0 0 {name=M13 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l57 lab=xt5}
C {lab_pin.sym} 1340 400 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 1380 430 0 0 {name=l59 lab=xt5}
C {lab_pin.sym} 1380 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=xt5}
C {lab_pin.sym} 1520 330 0 0 {name=l62 lab=VSS}
T {T4} 1720 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 200 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 230 0 0 {name=l63 lab=t4b}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=T4}
C {lab_pin.sym} 1740 170 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1740 200 0 0 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l67 lab=t4b}
C {lab_pin.sym} 1700 400 0 0 {name=l68 lab=T4}
C {lab_pin.sym} 1740 430 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1740 400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l71 lab=xt4}
C {lab_pin.sym} 1900 200 0 0 {name=l72 lab=t4b}
C {lab_pin.sym} 1940 170 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 1940 200 0 0 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l75 lab=xt4}
C {lab_pin.sym} 1900 400 0 0 {name=l76 lab=t4b}
C {lab_pin.sym} 1940 430 0 0 {name=l77 lab=VL}
C {lab_pin.sym} 1940 400 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 200 0 0 {name=M18 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 0 {name=l79 lab=xt4}
C {lab_pin.sym} 2100 200 0 0 {name=l80 lab=LP}
C {lab_pin.sym} 2140 230 0 0 {name=l81 lab=xt4}
C {lab_pin.sym} 2140 200 0 0 {name=l82 lab=VSS}
T {same as T6} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 400 0 0 {name=M19 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 0 {name=l83 lab=xt4}
C {lab_pin.sym} 2100 400 0 0 {name=l84 lab=LN}
C {lab_pin.sym} 2140 430 0 0 {name=l85 lab=xt4}
C {lab_pin.sym} 2140 400 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 270 0 0 {name=l87 lab=xt4}
C {lab_pin.sym} 2280 330 0 0 {name=l88 lab=VSS}
T {T3} 2480 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 200 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 0 {name=l89 lab=t3b}
C {lab_pin.sym} 2460 200 0 0 {name=l90 lab=T3}
C {lab_pin.sym} 2500 170 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 2500 200 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l93 lab=t3b}
C {lab_pin.sym} 2460 400 0 0 {name=l94 lab=T3}
C {lab_pin.sym} 2500 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2500 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 200 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 230 0 0 {name=l97 lab=xt3}
C {lab_pin.sym} 2660 200 0 0 {name=l98 lab=t3b}
C {lab_pin.sym} 2700 170 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 2700 200 0 0 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l101 lab=xt3}
C {lab_pin.sym} 2660 400 0 0 {name=l102 lab=t3b}
C {lab_pin.sym} 2700 430 0 0 {name=l103 lab=VL}
C {lab_pin.sym} 2700 400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2880 200 0 0 {name=M24 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l105 lab=xt3}
C {lab_pin.sym} 2860 200 0 0 {name=l106 lab=LP}
C {lab_pin.sym} 2900 230 0 0 {name=l107 lab=xt3}
C {lab_pin.sym} 2900 200 0 0 {name=l108 lab=VSS}
T {same as T6} 2920 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2880 400 0 0 {name=M25 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 370 0 0 {name=l109 lab=xt3}
C {lab_pin.sym} 2860 400 0 0 {name=l110 lab=LN}
C {lab_pin.sym} 2900 430 0 0 {name=l111 lab=xt3}
C {lab_pin.sym} 2900 400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3040 300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3040 270 0 0 {name=l113 lab=xt3}
C {lab_pin.sym} 3040 330 0 0 {name=l114 lab=VSS}
T {T2} 3240 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 200 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 230 0 0 {name=l115 lab=t2b}
C {lab_pin.sym} 3220 200 0 0 {name=l116 lab=T2}
C {lab_pin.sym} 3260 170 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 3260 200 0 0 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 400 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 370 0 0 {name=l119 lab=t2b}
C {lab_pin.sym} 3220 400 0 0 {name=l120 lab=T2}
C {lab_pin.sym} 3260 430 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 3260 400 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 200 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 230 0 0 {name=l123 lab=xt2}
C {lab_pin.sym} 3420 200 0 0 {name=l124 lab=t2b}
C {lab_pin.sym} 3460 170 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 3460 200 0 0 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 400 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 370 0 0 {name=l127 lab=xt2}
C {lab_pin.sym} 3420 400 0 0 {name=l128 lab=t2b}
C {lab_pin.sym} 3460 430 0 0 {name=l129 lab=VL}
C {lab_pin.sym} 3460 400 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3640 200 0 0 {name=M30 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 170 0 0 {name=l131 lab=xt2}
C {lab_pin.sym} 3620 200 0 0 {name=l132 lab=LP}
C {lab_pin.sym} 3660 230 0 0 {name=l133 lab=xt2}
C {lab_pin.sym} 3660 200 0 0 {name=l134 lab=VSS}
T {same as T6} 3680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3640 400 0 0 {name=M31 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 370 0 0 {name=l135 lab=xt2}
C {lab_pin.sym} 3620 400 0 0 {name=l136 lab=LN}
C {lab_pin.sym} 3660 430 0 0 {name=l137 lab=xt2}
C {lab_pin.sym} 3660 400 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 270 0 0 {name=l139 lab=xt2}
C {lab_pin.sym} 3800 330 0 0 {name=l140 lab=VSS}
T {T1} 4000 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 0 {name=l141 lab=t1b}
C {lab_pin.sym} 3980 200 0 0 {name=l142 lab=T1}
C {lab_pin.sym} 4020 170 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 4020 200 0 0 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l145 lab=t1b}
C {lab_pin.sym} 3980 400 0 0 {name=l146 lab=T1}
C {lab_pin.sym} 4020 430 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 4020 400 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 0 {name=l149 lab=xt1}
C {lab_pin.sym} 4180 200 0 0 {name=l150 lab=t1b}
C {lab_pin.sym} 4220 170 0 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 4220 200 0 0 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l153 lab=xt1}
C {lab_pin.sym} 4180 400 0 0 {name=l154 lab=t1b}
C {lab_pin.sym} 4220 430 0 0 {name=l155 lab=VL}
C {lab_pin.sym} 4220 400 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 200 0 0 {name=M36 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l157 lab=xt1}
C {lab_pin.sym} 4380 200 0 0 {name=l158 lab=LP}
C {lab_pin.sym} 4420 230 0 0 {name=l159 lab=xt1}
C {lab_pin.sym} 4420 200 0 0 {name=l160 lab=VSS}
T {same as T6} 4440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 400 0 0 {name=M37 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l161 lab=xt1}
C {lab_pin.sym} 4380 400 0 0 {name=l162 lab=LN}
C {lab_pin.sym} 4420 430 0 0 {name=l163 lab=xt1}
C {lab_pin.sym} 4420 400 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 300 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4560 270 0 0 {name=l165 lab=xt1}
C {lab_pin.sym} 4560 330 0 0 {name=l166 lab=VSS}
T {T0} 4760 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 200 0 0 {name=M38 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 230 0 0 {name=l167 lab=t0b}
C {lab_pin.sym} 4740 200 0 0 {name=l168 lab=T0}
C {lab_pin.sym} 4780 170 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 4780 200 0 0 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 400 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 370 0 0 {name=l171 lab=t0b}
C {lab_pin.sym} 4740 400 0 0 {name=l172 lab=T0}
C {lab_pin.sym} 4780 430 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 4780 400 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 200 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 230 0 0 {name=l175 lab=xt0}
C {lab_pin.sym} 4940 200 0 0 {name=l176 lab=t0b}
C {lab_pin.sym} 4980 170 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 4980 200 0 0 {name=l178 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 400 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 370 0 0 {name=l179 lab=xt0}
C {lab_pin.sym} 4940 400 0 0 {name=l180 lab=t0b}
C {lab_pin.sym} 4980 430 0 0 {name=l181 lab=VL}
C {lab_pin.sym} 4980 400 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5160 200 0 0 {name=M42 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 170 0 0 {name=l183 lab=xt0}
C {lab_pin.sym} 5140 200 0 0 {name=l184 lab=LP}
C {lab_pin.sym} 5180 230 0 0 {name=l185 lab=xt0}
C {lab_pin.sym} 5180 200 0 0 {name=l186 lab=VSS}
T {same as T6} 5200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5160 400 0 0 {name=M43 l=0.3u w=2.32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 370 0 0 {name=l187 lab=xt0}
C {lab_pin.sym} 5140 400 0 0 {name=l188 lab=LN}
C {lab_pin.sym} 5180 430 0 0 {name=l189 lab=xt0}
C {lab_pin.sym} 5180 400 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5320 300 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5320 270 0 0 {name=l191 lab=xt0}
C {lab_pin.sym} 5320 330 0 0 {name=l192 lab=VSS}
T {F3} 5520 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 200 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5540 230 0 0 {name=l193 lab=f3b}
C {lab_pin.sym} 5500 200 0 0 {name=l194 lab=F3}
C {lab_pin.sym} 5540 170 0 0 {name=l195 lab=VDDA}
C {lab_pin.sym} 5540 200 0 0 {name=l196 lab=VDDA}
T {twice the NMOS} 5560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 400 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5540 370 0 0 {name=l197 lab=f3b}
C {lab_pin.sym} 5500 400 0 0 {name=l198 lab=F3}
C {lab_pin.sym} 5540 430 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 5540 400 0 0 {name=l200 lab=VSS}
T {0.3 um: drives 5 fF} 5560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 200 0 0 {name=M46 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 230 0 0 {name=l201 lab=xf3}
C {lab_pin.sym} 5700 200 0 0 {name=l202 lab=f3b}
C {lab_pin.sym} 5740 170 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 5740 200 0 0 {name=l204 lab=VDDA}
T {2.4 um} 5760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 400 0 0 {name=M47 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 370 0 0 {name=l205 lab=xf3}
C {lab_pin.sym} 5700 400 0 0 {name=l206 lab=f3b}
C {lab_pin.sym} 5740 430 0 0 {name=l207 lab=VL}
C {lab_pin.sym} 5740 400 0 0 {name=l208 lab=VSS}
T {1.6 um: x settles with the T cells} 5760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5920 200 0 0 {name=M48 l=0.3u w=1.2u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 170 0 0 {name=l209 lab=xf3}
C {lab_pin.sym} 5900 200 0 0 {name=l210 lab=LP}
C {lab_pin.sym} 5940 230 0 0 {name=l211 lab=xf3}
C {lab_pin.sym} 5940 200 0 0 {name=l212 lab=VSS}
T {4 fingers of 0.30 um: 8 steps} 5960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5920 400 0 0 {name=M49 l=0.3u w=1.2u ng=4 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 370 0 0 {name=l213 lab=xf3}
C {lab_pin.sym} 5900 400 0 0 {name=l214 lab=LN}
C {lab_pin.sym} 5940 430 0 0 {name=l215 lab=xf3}
C {lab_pin.sym} 5940 400 0 0 {name=l216 lab=VSS}
T {as the LP capacitor, on LN} 5960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6080 300 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6080 270 0 0 {name=l217 lab=xf3}
C {lab_pin.sym} 6080 330 0 0 {name=l218 lab=VSS}
T {F2} 6280 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6280 200 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6300 230 0 0 {name=l219 lab=f2b}
C {lab_pin.sym} 6260 200 0 0 {name=l220 lab=F2}
C {lab_pin.sym} 6300 170 0 0 {name=l221 lab=VDDA}
C {lab_pin.sym} 6300 200 0 0 {name=l222 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6280 400 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 370 0 0 {name=l223 lab=f2b}
C {lab_pin.sym} 6260 400 0 0 {name=l224 lab=F2}
C {lab_pin.sym} 6300 430 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 6300 400 0 0 {name=l226 lab=VSS}
T {as F3} 6320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 200 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6500 230 0 0 {name=l227 lab=xf2}
C {lab_pin.sym} 6460 200 0 0 {name=l228 lab=f2b}
C {lab_pin.sym} 6500 170 0 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 6500 200 0 0 {name=l230 lab=VDDA}
T {1.2 um} 6520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 400 0 0 {name=M53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6500 370 0 0 {name=l231 lab=xf2}
C {lab_pin.sym} 6460 400 0 0 {name=l232 lab=f2b}
C {lab_pin.sym} 6500 430 0 0 {name=l233 lab=VL}
C {lab_pin.sym} 6500 400 0 0 {name=l234 lab=VSS}
T {0.8 um} 6520 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6680 200 0 0 {name=M54 l=0.3u w=0.36u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6700 170 0 0 {name=l235 lab=xf2}
C {lab_pin.sym} 6660 200 0 0 {name=l236 lab=LP}
C {lab_pin.sym} 6700 230 0 0 {name=l237 lab=xf2}
C {lab_pin.sym} 6700 200 0 0 {name=l238 lab=VSS}
T {2 fingers of 0.18 um: 4 steps. Below 3 fingers
the model's charge length is 40 nm longer,
so the fingers are narrower than in F3} 6720 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6680 400 0 0 {name=M55 l=0.3u w=0.36u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6700 370 0 0 {name=l239 lab=xf2}
C {lab_pin.sym} 6660 400 0 0 {name=l240 lab=LN}
C {lab_pin.sym} 6700 430 0 0 {name=l241 lab=xf2}
C {lab_pin.sym} 6700 400 0 0 {name=l242 lab=VSS}
T {as the LP capacitor, on LN} 6720 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 300 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 270 0 0 {name=l243 lab=xf2}
C {lab_pin.sym} 6840 330 0 0 {name=l244 lab=VSS}
T {F1} 7040 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7040 200 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7060 230 0 0 {name=l245 lab=f1b}
C {lab_pin.sym} 7020 200 0 0 {name=l246 lab=F1}
C {lab_pin.sym} 7060 170 0 0 {name=l247 lab=VDDA}
C {lab_pin.sym} 7060 200 0 0 {name=l248 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 400 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7060 370 0 0 {name=l249 lab=f1b}
C {lab_pin.sym} 7020 400 0 0 {name=l250 lab=F1}
C {lab_pin.sym} 7060 430 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 7060 400 0 0 {name=l252 lab=VSS}
T {as F3} 7080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7240 200 0 0 {name=M58 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7260 230 0 0 {name=l253 lab=xf1}
C {lab_pin.sym} 7220 200 0 0 {name=l254 lab=f1b}
C {lab_pin.sym} 7260 170 0 0 {name=l255 lab=VDDA}
C {lab_pin.sym} 7260 200 0 0 {name=l256 lab=VDDA}
T {0.8 um} 7280 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7240 400 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7260 370 0 0 {name=l257 lab=xf1}
C {lab_pin.sym} 7220 400 0 0 {name=l258 lab=f1b}
C {lab_pin.sym} 7260 430 0 0 {name=l259 lab=VL}
C {lab_pin.sym} 7260 400 0 0 {name=l260 lab=VSS}
T {0.5 um} 7280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7440 200 0 0 {name=M60 l=0.3u w=0.18u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7460 170 0 0 {name=l261 lab=xf1}
C {lab_pin.sym} 7420 200 0 0 {name=l262 lab=LP}
C {lab_pin.sym} 7460 230 0 0 {name=l263 lab=xf1}
C {lab_pin.sym} 7460 200 0 0 {name=l264 lab=VSS}
T {one finger of 0.18 um: 2 steps} 7480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7440 400 0 0 {name=M61 l=0.3u w=0.18u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7460 370 0 0 {name=l265 lab=xf1}
C {lab_pin.sym} 7420 400 0 0 {name=l266 lab=LN}
C {lab_pin.sym} 7460 430 0 0 {name=l267 lab=xf1}
C {lab_pin.sym} 7460 400 0 0 {name=l268 lab=VSS}
T {as the LP capacitor, on LN} 7480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7600 300 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7600 270 0 0 {name=l269 lab=xf1}
C {lab_pin.sym} 7600 330 0 0 {name=l270 lab=VSS}
T {F0} 7800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 200 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 230 0 0 {name=l271 lab=f0b}
C {lab_pin.sym} 7780 200 0 0 {name=l272 lab=F0}
C {lab_pin.sym} 7820 170 0 0 {name=l273 lab=VDDA}
C {lab_pin.sym} 7820 200 0 0 {name=l274 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 400 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 370 0 0 {name=l275 lab=f0b}
C {lab_pin.sym} 7780 400 0 0 {name=l276 lab=F0}
C {lab_pin.sym} 7820 430 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 7820 400 0 0 {name=l278 lab=VSS}
T {as F3} 7840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 200 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 230 0 0 {name=l279 lab=xf0}
C {lab_pin.sym} 7980 200 0 0 {name=l280 lab=f0b}
C {lab_pin.sym} 8020 170 0 0 {name=l281 lab=VDDA}
C {lab_pin.sym} 8020 200 0 0 {name=l282 lab=VDDA}
T {0.6 um} 8040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 400 0 0 {name=M65 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 370 0 0 {name=l283 lab=xf0}
C {lab_pin.sym} 7980 400 0 0 {name=l284 lab=f0b}
C {lab_pin.sym} 8020 430 0 0 {name=l285 lab=VL}
C {lab_pin.sym} 8020 400 0 0 {name=l286 lab=VSS}
T {0.4 um} 8040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8200 200 0 0 {name=M66 l=0.18u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 170 0 0 {name=l287 lab=xf0}
C {lab_pin.sym} 8180 200 0 0 {name=l288 lab=LP}
C {lab_pin.sym} 8220 230 0 0 {name=l289 lab=xf0}
C {lab_pin.sym} 8220 200 0 0 {name=l290 lab=VSS}
T {0.15 um by 0.18 um: one step.
Half of F1 needs a finger below the
minimum width, so L is shorter} 8240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8200 400 0 0 {name=M67 l=0.18u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 370 0 0 {name=l291 lab=xf0}
C {lab_pin.sym} 8180 400 0 0 {name=l292 lab=LN}
C {lab_pin.sym} 8220 430 0 0 {name=l293 lab=xf0}
C {lab_pin.sym} 8220 400 0 0 {name=l294 lab=VSS}
T {as the LP capacitor, on LN} 8240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8360 300 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 8360 270 0 0 {name=l295 lab=xf0}
C {lab_pin.sym} 8360 330 0 0 {name=l296 lab=VSS}
