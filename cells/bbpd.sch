v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bbpd.sch    Arbiter bang-bang detector with StrongARM capture
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
T {REF and DIV race through equal buffers into a NAND arbiter, so the decision
rests on symmetry rather than on matching a delay to the latch's decision time.} -360 -330 0 0 0.25 0.25 {}
T {A delayed copy of REF clocks the StrongARM once the arbiter has resolved. The
SR latch holds the decision and the output latch, open while REF is low, moves
EARLY on the falling REF edge, so it is steady across the next rising edge.} -360 -260 0 0 0.25 0.25 {}
C {ipin.sym} -340 -120 0 0 {name=p1 lab=REF}
C {ipin.sym} -340 -90 0 0 {name=p2 lab=DIV}
C {ipin.sym} -340 -60 0 0 {name=p3 lab=DIVB}
C {opin.sym} -340 -30 0 0 {name=p4 lab=EARLY}
C {iopin.sym} -340 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 30 0 0 {name=p6 lab=VSS}
T {Input stages} -1100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 0 0 0 {name=M1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1120 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} -1080 30 0 1 {name=l3 sig_type=std_logic lab=refn}
C {lab_pin.sym} -1080 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {weak, only the rising REF edge is compared} -1030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 180 0 0 {name=M2 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 150 0 1 {name=l5 sig_type=std_logic lab=refn}
C {lab_pin.sym} -1120 180 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} -1080 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1080 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {low threshold keeps the slope of REF out of the delay, area for matching} -1030 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 360 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1120 360 0 0 {name=l10 sig_type=std_logic lab=refn}
C {lab_pin.sym} -1080 390 0 1 {name=l11 sig_type=std_logic lab=ra}
C {lab_pin.sym} -1080 360 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {fast rising edge into the arbiter, wide for matching} -1030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 540 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 510 0 1 {name=l13 sig_type=std_logic lab=ra}
C {lab_pin.sym} -1120 540 0 0 {name=l14 sig_type=std_logic lab=refn}
C {lab_pin.sym} -1080 570 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1080 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {resets the arbiter, its edge is not compared} -1030 520 0 0 0.2 0.2 {}
T {Input stages} -740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 0 0 0 {name=M5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -760 0 0 0 {name=l18 sig_type=std_logic lab=DIV}
C {lab_pin.sym} -720 30 0 1 {name=l19 sig_type=std_logic lab=divn}
C {lab_pin.sym} -720 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as M1} -670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 180 0 0 {name=M6 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 150 0 1 {name=l21 sig_type=std_logic lab=divn}
C {lab_pin.sym} -760 180 0 0 {name=l22 sig_type=std_logic lab=DIV}
C {lab_pin.sym} -720 210 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as M2} -670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 360 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -760 360 0 0 {name=l26 sig_type=std_logic lab=divn}
C {lab_pin.sym} -720 390 0 1 {name=l27 sig_type=std_logic lab=da}
C {lab_pin.sym} -720 360 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as M3} -670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 540 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 510 0 1 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} -760 540 0 0 {name=l30 sig_type=std_logic lab=divn}
C {lab_pin.sym} -720 570 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 540 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as M4} -670 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 720 0 0 {name=M9 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 690 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -760 720 0 0 {name=l34 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} -720 750 0 1 {name=l35 sig_type=std_logic lab=divbn}
C {lab_pin.sym} -720 720 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {DIVB carries the load of DIV, which keeps the counters pair balanced} -670 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 900 0 0 {name=M10 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 870 0 1 {name=l37 sig_type=std_logic lab=divbn}
C {lab_pin.sym} -760 900 0 0 {name=l38 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} -720 930 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 900 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {same as M9} -670 880 0 0 0.2 0.2 {}
T {Arbiter} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=ra}
C {lab_pin.sym} 20 30 0 1 {name=l43 sig_type=std_logic lab=gr}
C {lab_pin.sym} 20 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {gr low when REF rises first} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l46 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 210 0 1 {name=l47 sig_type=std_logic lab=gr}
C {lab_pin.sym} 20 180 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {same as M11} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l49 sig_type=std_logic lab=gr}
C {lab_pin.sym} -20 360 0 0 {name=l50 sig_type=std_logic lab=ra}
C {lab_pin.sym} 20 390 0 1 {name=l51 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 360 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wide for matching, the NMOS set the race} 70 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l53 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 540 0 0 {name=l54 sig_type=std_logic lab=gd}
C {lab_pin.sym} 20 570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same as M13} 70 520 0 0 0.2 0.2 {}
T {Arbiter} 360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l58 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 30 0 1 {name=l59 sig_type=std_logic lab=gd}
C {lab_pin.sym} 380 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {gd low when DIV rises first, mirror of M11 to M14} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 180 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 180 0 0 {name=l62 sig_type=std_logic lab=gr}
C {lab_pin.sym} 380 210 0 1 {name=l63 sig_type=std_logic lab=gd}
C {lab_pin.sym} 380 180 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {same as M15} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l65 sig_type=std_logic lab=gd}
C {lab_pin.sym} 340 360 0 0 {name=l66 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 390 0 1 {name=l67 sig_type=std_logic lab=xd}
C {lab_pin.sym} 380 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {same as M13} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l69 sig_type=std_logic lab=xd}
C {lab_pin.sym} 340 540 0 0 {name=l70 sig_type=std_logic lab=gr}
C {lab_pin.sym} 380 570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as M13} 430 520 0 0 0.2 0.2 {}
T {Clocks} 720 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l74 sig_type=std_logic lab=REF}
C {lab_pin.sym} 740 30 0 1 {name=l75 sig_type=std_logic lab=refb}
C {lab_pin.sym} 740 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {small load on REF} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l77 sig_type=std_logic lab=refb}
C {lab_pin.sym} 700 180 0 0 {name=l78 sig_type=std_logic lab=REF}
C {lab_pin.sym} 740 210 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 180 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as M19} 790 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 360 0 0 {name=l82 sig_type=std_logic lab=refb}
C {lab_pin.sym} 740 390 0 1 {name=l83 sig_type=std_logic lab=refd}
C {lab_pin.sym} 740 360 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {clock of the output latch} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l85 sig_type=std_logic lab=refd}
C {lab_pin.sym} 700 540 0 0 {name=l86 sig_type=std_logic lab=refb}
C {lab_pin.sym} 740 570 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 540 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as M21} 790 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=M23 l=0.48u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 720 0 0 {name=l90 sig_type=std_logic lab=refd}
C {lab_pin.sym} 740 750 0 1 {name=l91 sig_type=std_logic lab=refe}
C {lab_pin.sym} 740 720 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {long channel holds the StrongARM off until the arbiter has resolved} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M24 l=0.48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l93 sig_type=std_logic lab=refe}
C {lab_pin.sym} 700 900 0 0 {name=l94 sig_type=std_logic lab=refd}
C {lab_pin.sym} 740 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as M23} 790 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1080 0 0 {name=M25 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1050 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1080 0 0 {name=l98 sig_type=std_logic lab=refe}
C {lab_pin.sym} 740 1110 0 1 {name=l99 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 1080 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {drives the tail and four precharge gates} 790 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1260 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l101 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 1260 0 0 {name=l102 sig_type=std_logic lab=refe}
C {lab_pin.sym} 740 1290 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1260 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {same as M25} 790 1240 0 0 0.2 0.2 {}
T {StrongARM} 1080 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l105 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 30 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {tail, twice an input device} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 180 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l109 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1060 180 0 0 {name=l110 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1100 210 0 1 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 180 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {gr high when DIV won, discharges early_n} 1150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 360 0 0 {name=l114 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1100 390 0 1 {name=l115 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 360 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {same as M28} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l117 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1060 540 0 0 {name=l118 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1100 570 0 1 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1100 540 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NMOS half of the latch} 1150 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l121 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1060 720 0 0 {name=l122 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1100 750 0 1 {name=l123 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1100 720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same as M30} 1150 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 900 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 900 0 0 {name=l126 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1100 930 0 1 {name=l127 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1100 900 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {PMOS half of the latch} 1150 880 0 0 0.2 0.2 {}
T {StrongARM} 1440 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l130 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1460 30 0 1 {name=l131 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1460 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {same as M32} 1510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 180 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 180 0 0 {name=l134 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 210 0 1 {name=l135 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1460 180 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {precharge of every node, so no decision is remembered} 1510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 360 0 0 {name=l138 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 390 0 1 {name=l139 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1460 360 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {same as M34} 1510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 540 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 540 0 0 {name=l142 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 570 0 1 {name=l143 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1460 540 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {same as M34} 1510 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 720 0 0 {name=l146 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 750 0 1 {name=l147 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1460 720 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {same as M34} 1510 700 0 0 0.2 0.2 {}
T {SR latch} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l150 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1820 30 0 1 {name=l151 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 0 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {equal, state-free load on both latch nodes} 1870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l153 sig_type=std_logic lab=set}
C {lab_pin.sym} 1780 180 0 0 {name=l154 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 1820 210 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 180 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {same as M38} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 360 0 0 {name=l158 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1820 390 0 1 {name=l159 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1820 360 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {same as M38} 1870 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l161 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1780 540 0 0 {name=l162 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1820 570 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 540 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {same as M38} 1870 520 0 0 0.2 0.2 {}
T {SR latch} 2160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l166 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2180 30 0 1 {name=l167 sig_type=std_logic lab=j1}
C {lab_pin.sym} 2180 0 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {NOR pair, two PMOS in series} 2230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 180 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 1 {name=l169 sig_type=std_logic lab=j1}
C {lab_pin.sym} 2140 180 0 0 {name=l170 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 2180 210 0 1 {name=l171 sig_type=std_logic lab=held}
C {lab_pin.sym} 2180 180 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {same as M42} 2230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 360 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 330 0 1 {name=l173 sig_type=std_logic lab=held}
C {lab_pin.sym} 2140 360 0 0 {name=l174 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2180 390 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 360 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {same as M42} 2230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 540 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 510 0 1 {name=l177 sig_type=std_logic lab=held}
C {lab_pin.sym} 2140 540 0 0 {name=l178 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 2180 570 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 540 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {same as M42} 2230 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 720 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 720 0 0 {name=l182 sig_type=std_logic lab=set}
C {lab_pin.sym} 2180 750 0 1 {name=l183 sig_type=std_logic lab=j2}
C {lab_pin.sym} 2180 720 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {same as M42} 2230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 900 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 870 0 1 {name=l185 sig_type=std_logic lab=j2}
C {lab_pin.sym} 2140 900 0 0 {name=l186 sig_type=std_logic lab=held}
C {lab_pin.sym} 2180 930 0 1 {name=l187 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 2180 900 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {same as M42} 2230 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1080 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1050 0 1 {name=l189 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 2140 1080 0 0 {name=l190 sig_type=std_logic lab=set}
C {lab_pin.sym} 2180 1110 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1080 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {same as M42} 2230 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1260 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1230 0 1 {name=l193 sig_type=std_logic lab=held_n}
C {lab_pin.sym} 2140 1260 0 0 {name=l194 sig_type=std_logic lab=held}
C {lab_pin.sym} 2180 1290 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1260 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {same as M42} 2230 1240 0 0 0.2 0.2 {}
T {Output latch} 2520 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l198 sig_type=std_logic lab=held}
C {lab_pin.sym} 2540 30 0 1 {name=l199 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2540 0 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {open while REF is low} 2590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 180 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 1 {name=l201 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2500 180 0 0 {name=l202 sig_type=std_logic lab=refd}
C {lab_pin.sym} 2540 210 0 1 {name=l203 sig_type=std_logic lab=store}
C {lab_pin.sym} 2540 180 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {same as M50} 2590 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 330 0 1 {name=l205 sig_type=std_logic lab=store}
C {lab_pin.sym} 2500 360 0 0 {name=l206 sig_type=std_logic lab=refb}
C {lab_pin.sym} 2540 390 0 1 {name=l207 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2540 360 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {same as M50} 2590 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 540 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 510 0 1 {name=l209 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2500 540 0 0 {name=l210 sig_type=std_logic lab=held}
C {lab_pin.sym} 2540 570 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 540 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {same as M50} 2590 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 720 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 690 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 720 0 0 {name=l214 sig_type=std_logic lab=store}
C {lab_pin.sym} 2540 750 0 1 {name=l215 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2540 720 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {drives the logic input and wire} 2590 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 900 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 870 0 1 {name=l217 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2500 900 0 0 {name=l218 sig_type=std_logic lab=store}
C {lab_pin.sym} 2540 930 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 900 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {same as M54} 2590 880 0 0 0.2 0.2 {}
T {Output latch} 2880 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=M56 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 0 0 0 {name=l222 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2900 30 0 1 {name=l223 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2900 0 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {weak keeper while REF is high} 2950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 180 0 0 {name=M57 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 150 0 1 {name=l225 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2860 180 0 0 {name=l226 sig_type=std_logic lab=refb}
C {lab_pin.sym} 2900 210 0 1 {name=l227 sig_type=std_logic lab=store}
C {lab_pin.sym} 2900 180 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {same as M56} 2950 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 360 0 0 {name=M58 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 330 0 1 {name=l229 sig_type=std_logic lab=store}
C {lab_pin.sym} 2860 360 0 0 {name=l230 sig_type=std_logic lab=refd}
C {lab_pin.sym} 2900 390 0 1 {name=l231 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2900 360 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {same as M56} 2950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 540 0 0 {name=M59 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 510 0 1 {name=l233 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2860 540 0 0 {name=l234 sig_type=std_logic lab=EARLY}
C {lab_pin.sym} 2900 570 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 540 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {same as M56} 2950 520 0 0 0.2 0.2 {}
T {Wire} 3240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3240 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 -30 0 1 {name=l237 sig_type=std_logic lab=ra}
C {lab_pin.sym} 3240 30 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {input stage to the arbiter} 3280 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 180 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 150 0 1 {name=l239 sig_type=std_logic lab=da}
C {lab_pin.sym} 3240 210 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {same as C1} 3280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 360 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 330 0 1 {name=l241 sig_type=std_logic lab=gr}
C {lab_pin.sym} 3240 390 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {arbiter to the StrongARM} 3280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 540 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 510 0 1 {name=l243 sig_type=std_logic lab=gd}
C {lab_pin.sym} 3240 570 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {same as C3} 3280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 720 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 690 0 1 {name=l245 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3240 750 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {clock across the StrongARM} 3280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 900 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 870 0 1 {name=l247 sig_type=std_logic lab=early_n}
C {lab_pin.sym} 3240 930 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {latch node to the SR latch} 3280 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1080 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 1050 0 1 {name=l249 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 3240 1110 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {same as C6} 3280 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 1260 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 1230 0 1 {name=l251 sig_type=std_logic lab=held}
C {lab_pin.sym} 3240 1290 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {SR latch to the output latch} 3280 1250 0 0 0.2 0.2 {}
