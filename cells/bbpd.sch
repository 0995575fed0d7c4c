v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bbpd.sch    StrongARM bang-bang detector with retiming latch
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
T {The StrongARM decides at the rising REF edge and the SR latch holds the decision.
The output latch is open while REF is low, so EARLY changes at the falling REF edge
and is steady across the next rising edge.} -360 -330 0 0 0.25 0.25 {}
T {Inverters isolate the latch nodes and a local clock drives the output latch, so the
loads on early_n, late_n and REF do not depend on the last decision (hysteresis).} -360 -230 0 0 0.25 0.25 {}
C {ipin.sym} -340 -120 0 0 {name=p1 lab=REF}
C {ipin.sym} -340 -90 0 0 {name=p2 lab=DIV}
C {ipin.sym} -340 -60 0 0 {name=p3 lab=DIVB}
C {opin.sym} -340 -30 0 0 {name=p4 lab=EARLY}
C {iopin.sym} -340 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 30 0 0 {name=p6 lab=VSS}
T {StrongARM} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail, twice an input device} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=div_d}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, wide for a fast decision} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=divb_d}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as M2} 70 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=early_n}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS half of the latch} 70 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=late_n}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as M4} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS half of the latch} 70 880 0 0 0.2 0.2 {}
T {StrongARM} 320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 380 30 0 1 {name=l27 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 380 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as M6} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 180 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 180 0 0 {name=l30 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 210 0 1 {name=l31 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 380 180 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge of every node, so no decision is remembered} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 360 0 0 {name=l34 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 390 0 1 {name=l35 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 380 360 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {same as M8} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 540 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 540 0 0 {name=l38 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 570 0 1 {name=l39 sig_type=std_logic lab=sa}
C {lab_pin.sym} 380 540 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {same as M8} 430 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 720 0 0 {name=l42 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 750 0 1 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {same as M8} 430 700 0 0 0.2 0.2 {}
T {SR latch} 680 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l46 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 740 30 0 1 {name=l47 sig_type=std_logic lab=set}
C {lab_pin.sym} 740 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {equal, state-free load on both latch nodes} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l49 sig_type=std_logic lab=set}
C {lab_pin.sym} 700 180 0 0 {name=l50 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 740 210 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as M12} 790 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 360 0 0 {name=l54 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 740 390 0 1 {name=l55 sig_type=std_logic lab=reset}
C {lab_pin.sym} 740 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {same as M12} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l57 sig_type=std_logic lab=reset}
C {lab_pin.sym} 700 540 0 0 {name=l58 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 740 570 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 540 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {same as M14} 790 520 0 0 0.2 0.2 {}
T {SR latch} 1040 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1100 30 0 1 {name=l63 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1100 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NOR pair, two PMOS in series} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 180 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l65 sig_type=std_logic lab=j1}
C {lab_pin.sym} 1060 180 0 0 {name=l66 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 1100 210 0 1 {name=l67 sig_type=std_logic lab=held}
C {lab_pin.sym} 1100 180 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as M16} 1150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l69 sig_type=std_logic lab=held}
C {lab_pin.sym} 1060 360 0 0 {name=l70 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1100 390 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 360 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as M16} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l73 sig_type=std_logic lab=held}
C {lab_pin.sym} 1060 540 0 0 {name=l74 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 1100 570 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 540 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same as M16} 1150 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 720 0 0 {name=l78 sig_type=std_logic lab=set}
C {lab_pin.sym} 1100 750 0 1 {name=l79 sig_type=std_logic lab=j2}
C {lab_pin.sym} 1100 720 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {same as M16} 1150 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 900 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l81 sig_type=std_logic lab=j2}
C {lab_pin.sym} 1060 900 0 0 {name=l82 sig_type=std_logic lab=held}
C {lab_pin.sym} 1100 930 0 1 {name=l83 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 1100 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as M20} 1150 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1080 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1050 0 1 {name=l85 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 1060 1080 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 1100 1110 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1080 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as M20} 1150 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1260 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l89 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 1060 1260 0 0 {name=l90 sig_type=std_logic lab=held}
C {lab_pin.sym} 1100 1290 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1260 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as M20} 1150 1240 0 0 0.2 0.2 {}
T {Local clock} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l94 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1460 30 0 1 {name=l95 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1460 0 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {the only REF load besides the StrongARM} 1510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l97 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1420 180 0 0 {name=l98 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1460 210 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 180 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as M24} 1510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 360 0 0 {name=l102 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1460 390 0 1 {name=l103 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1460 360 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {clock of the output latch} 1510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 540 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l105 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1420 540 0 0 {name=l106 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1460 570 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 540 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {same as M26} 1510 520 0 0 0.2 0.2 {}
T {Retiming latch} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l110 sig_type=std_logic lab=held}
C {lab_pin.sym} 1820 30 0 1 {name=l111 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {open while REF is low} 1870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l113 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1780 180 0 0 {name=l114 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1820 210 0 1 {name=l115 sig_type=std_logic lab=store}
C {lab_pin.sym} 1820 180 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {same as M28} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l117 sig_type=std_logic lab=store}
C {lab_pin.sym} 1780 360 0 0 {name=l118 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1820 390 0 1 {name=l119 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 360 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same as M28} 1870 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l121 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1780 540 0 0 {name=l122 sig_type=std_logic lab=held}
C {lab_pin.sym} 1820 570 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 540 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same as M28} 1870 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 720 0 0 {name=l126 sig_type=std_logic lab=store}
C {lab_pin.sym} 1820 750 0 1 {name=l127 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 1820 720 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {drives the logic input and wire} 1870 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l129 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 1780 900 0 0 {name=l130 sig_type=std_logic lab=store}
C {lab_pin.sym} 1820 930 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {same as M32} 1870 880 0 0 0.2 0.2 {}
T {Retiming latch} 2120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M34 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l134 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2180 30 0 1 {name=l135 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2180 0 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {weak keeper while REF is high} 2230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 180 0 0 {name=M35 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 1 {name=l137 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2140 180 0 0 {name=l138 sig_type=std_logic lab=refb}
C {lab_pin.sym} 2180 210 0 1 {name=l139 sig_type=std_logic lab=store}
C {lab_pin.sym} 2180 180 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {same as M34} 2230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 360 0 0 {name=M36 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 330 0 1 {name=l141 sig_type=std_logic lab=store}
C {lab_pin.sym} 2140 360 0 0 {name=l142 sig_type=std_logic lab=refd}
C {lab_pin.sym} 2180 390 0 1 {name=l143 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2180 360 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {same as M34} 2230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 540 0 0 {name=M37 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 510 0 1 {name=l145 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2140 540 0 0 {name=l146 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2180 570 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 540 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {same as M34} 2230 520 0 0 0.2 0.2 {}
T {Wire} 2480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l149 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 2520 30 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {latch node to the SR latch} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 180 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 150 0 1 {name=l151 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 2520 210 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {same as C1} 2560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 360 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l153 sig_type=std_logic lab=held}
C {lab_pin.sym} 2520 390 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {SR latch to the output latch} 2560 350 0 0 0.2 0.2 {}
T {Input delay} -740 -120 0 0 0.3 0.3 {}
T {The latch commits about 100 ps after REF, so DIV and DIVB reach it through two
inverters of about that delay and the balance point at the pins sits near zero skew.} -740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 0 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -30 0 1 {name=ld0a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 0 0 0 {name=ld0b sig_type=std_logic lab=DIV}
C {lab_pin.sym} -680 30 0 1 {name=ld0c sig_type=std_logic lab=div_a}
C {lab_pin.sym} -680 0 0 1 {name=ld0d sig_type=std_logic lab=VDD}
T {first stage, minimum} -630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 180 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, minimum NMOS} -630 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 150 0 1 {name=ld1a sig_type=std_logic lab=div_a}
C {lab_pin.sym} -720 180 0 0 {name=ld1b sig_type=std_logic lab=DIV}
C {lab_pin.sym} -680 210 0 1 {name=ld1c sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 180 0 1 {name=ld1d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 360 0 0 {name=M40 l=0.48u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 330 0 1 {name=ld2a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 360 0 0 {name=ld2b sig_type=std_logic lab=div_a}
C {lab_pin.sym} -680 390 0 1 {name=ld2c sig_type=std_logic lab=div_d}
C {lab_pin.sym} -680 360 0 1 {name=ld2d sig_type=std_logic lab=VDD}
T {0.48 um sets the delay near the latch's decision time, wide PMOS for equal edges} -630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 540 0 0 {name=M41 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, as M40} -630 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 510 0 1 {name=ld3a sig_type=std_logic lab=div_d}
C {lab_pin.sym} -720 540 0 0 {name=ld3b sig_type=std_logic lab=div_a}
C {lab_pin.sym} -680 570 0 1 {name=ld3c sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 540 0 1 {name=ld3d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 720 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 690 0 1 {name=ld4a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 720 0 0 {name=ld4b sig_type=std_logic lab=DIVB}
C {lab_pin.sym} -680 750 0 1 {name=ld4c sig_type=std_logic lab=divb_a}
C {lab_pin.sym} -680 720 0 1 {name=ld4d sig_type=std_logic lab=VDD}
T {same as M38} -630 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 900 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M39} -630 880 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 870 0 1 {name=ld5a sig_type=std_logic lab=divb_a}
C {lab_pin.sym} -720 900 0 0 {name=ld5b sig_type=std_logic lab=DIVB}
C {lab_pin.sym} -680 930 0 1 {name=ld5c sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 900 0 1 {name=ld5d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1080 0 0 {name=M44 l=0.48u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1050 0 1 {name=ld6a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 1080 0 0 {name=ld6b sig_type=std_logic lab=divb_a}
C {lab_pin.sym} -680 1110 0 1 {name=ld6c sig_type=std_logic lab=divb_d}
C {lab_pin.sym} -680 1080 0 1 {name=ld6d sig_type=std_logic lab=VDD}
T {same as M40} -630 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1260 0 0 {name=M45 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M41} -630 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 1230 0 1 {name=ld7a sig_type=std_logic lab=divb_d}
C {lab_pin.sym} -720 1260 0 0 {name=ld7b sig_type=std_logic lab=divb_a}
C {lab_pin.sym} -680 1290 0 1 {name=ld7c sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 1260 0 1 {name=ld7d sig_type=std_logic lab=VSS}
