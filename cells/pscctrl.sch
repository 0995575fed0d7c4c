v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pscctrl.sch    Phase rotation state for the 4/5 prescaler
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {C0 and C0B advance after each falling F4 edge while MC is high. C1 and C2
follow on the next rising edge and reach the amplifiers through the
polarity latches of phasesel, which pass them only while the amplifier
is deselected. RSTB low holds C0 = C1 = C2 = 0 and C0B high.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=F4}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=MC}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=RSTB}
C {opin.sym} -280 -80 0 0 {name=p4 lab=C0}
C {opin.sym} -280 -50 0 0 {name=p5 lab=C0B}
C {opin.sym} -280 -20 0 0 {name=p6 lab=C1}
C {opin.sym} -280 10 0 0 {name=p7 lab=C2}
C {iopin.sym} -280 40 0 0 {name=p8 lab=VDD}
C {iopin.sym} -280 70 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} -20 250 0 0 {name=l2 sig_type=std_logic lab=F4}
C {lab_pin.sym} 20 280 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {inverts F4 for the flop and the C1 and C2 latches} 110 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 250 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 250 0 0 {name=l6 sig_type=std_logic lab=F4}
C {lab_pin.sym} 580 280 0 1 {name=l7 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 250 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matches M1} 670 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 250 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 1 {name=l9 sig_type=std_logic lab=mc_n}
C {lab_pin.sym} 1100 250 0 0 {name=l10 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1140 280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {small, MC settles long before the falling F4 edge} 1230 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 250 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 220 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 250 0 0 {name=l14 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1700 280 0 1 {name=l15 sig_type=std_logic lab=mc_n}
C {lab_pin.sym} 1700 250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches M3} 1790 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l17 sig_type=std_logic lab=next}
C {lab_pin.sym} -20 510 0 0 {name=l18 sig_type=std_logic lab=MC}
C {lab_pin.sym} 20 540 0 1 {name=l19 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 510 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {transmission-gate mux, toggles when MC is high} 110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 510 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 1 {name=l21 sig_type=std_logic lab=state}
C {lab_pin.sym} 540 510 0 0 {name=l22 sig_type=std_logic lab=mc_n}
C {lab_pin.sym} 580 540 0 1 {name=l23 sig_type=std_logic lab=next}
C {lab_pin.sym} 580 510 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matches M5} 670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 510 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 480 0 1 {name=l25 sig_type=std_logic lab=next}
C {lab_pin.sym} 1100 510 0 0 {name=l26 sig_type=std_logic lab=mc_n}
C {lab_pin.sym} 1140 540 0 1 {name=l27 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1140 510 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches M5} 1230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 510 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 480 0 1 {name=l29 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1660 510 0 0 {name=l30 sig_type=std_logic lab=MC}
C {lab_pin.sym} 1700 540 0 1 {name=l31 sig_type=std_logic lab=next}
C {lab_pin.sym} 1700 510 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matches M5} 1790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 770 0 0 {name=l34 sig_type=std_logic lab=next}
C {lab_pin.sym} 20 800 0 1 {name=l35 sig_type=std_logic lab=stage1_p}
C {lab_pin.sym} 20 770 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {TSPC flop on falling F4, output is the inverse of next} 110 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 770 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 740 0 1 {name=l37 sig_type=std_logic lab=stage1_p}
C {lab_pin.sym} 540 770 0 0 {name=l38 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 800 0 1 {name=l39 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 580 770 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matches M9} 670 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 770 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 740 0 1 {name=l41 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1100 770 0 0 {name=l42 sig_type=std_logic lab=next}
C {lab_pin.sym} 1140 800 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 770 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches M9} 1230 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 770 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 740 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 770 0 0 {name=l46 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1700 800 0 1 {name=l47 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1700 770 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {precharge, wide enough to refill
stage2 within the F4 high time} 1790 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l49 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -20 1030 0 0 {name=l50 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 1060 0 1 {name=l51 sig_type=std_logic lab=stage2_a}
C {lab_pin.sym} 20 1030 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {three in series, wide for a fast C0} 110 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1030 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 1 {name=l53 sig_type=std_logic lab=stage2_a}
C {lab_pin.sym} 540 1030 0 0 {name=l54 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 1060 0 1 {name=l55 sig_type=std_logic lab=stage2_b}
C {lab_pin.sym} 580 1030 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M13} 670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1030 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1000 0 1 {name=l57 sig_type=std_logic lab=stage2_b}
C {lab_pin.sym} 1100 1030 0 0 {name=l58 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1140 1060 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1030 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {RSTB low keeps stage2 high, so C0 stays low} 1230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1030 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1000 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1030 0 0 {name=l62 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1700 1060 0 1 {name=l63 sig_type=std_logic lab=state}
C {lab_pin.sym} 1700 1030 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {third stage, drives C0B and the mux} 1790 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1260 0 1 {name=l65 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 1290 0 0 {name=l66 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 1320 0 1 {name=l67 sig_type=std_logic lab=stage3_a}
C {lab_pin.sym} 20 1290 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches M16} 110 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1290 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1260 0 1 {name=l69 sig_type=std_logic lab=stage3_a}
C {lab_pin.sym} 540 1290 0 0 {name=l70 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 1320 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1290 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {matches M16} 670 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1290 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1260 0 1 {name=l73 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1100 1290 0 0 {name=l74 sig_type=std_logic lab=state}
C {lab_pin.sym} 1140 1320 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1290 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {static copy for the mux and latches} 1230 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1290 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1260 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1290 0 0 {name=l78 sig_type=std_logic lab=state}
C {lab_pin.sym} 1700 1320 0 1 {name=l79 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1700 1290 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {matches M19} 1790 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1550 0 0 {name=l82 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 1580 0 1 {name=l83 sig_type=std_logic lab=C0}
C {lab_pin.sym} 20 1550 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {a second third stage drives C0, so C0 and C0B
both rise two stages after the falling F4 edge} 110 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1550 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1520 0 1 {name=l85 sig_type=std_logic lab=C0}
C {lab_pin.sym} 540 1550 0 0 {name=l86 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 580 1580 0 1 {name=l87 sig_type=std_logic lab=c0_a}
C {lab_pin.sym} 580 1550 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {matches M21} 670 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1550 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1520 0 1 {name=l89 sig_type=std_logic lab=c0_a}
C {lab_pin.sym} 1100 1550 0 0 {name=l90 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1140 1580 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1550 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches M21} 1230 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1550 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1520 0 1 {name=l93 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1660 1550 0 0 {name=l94 sig_type=std_logic lab=state}
C {lab_pin.sym} 1700 1580 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1550 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {drives C0B into its wire and the
write gates of phasesel} 1790 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1810 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1810 0 0 {name=l98 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 1840 0 1 {name=l99 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 20 1810 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {matches M24} 110 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1810 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1780 0 1 {name=l101 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 540 1810 0 0 {name=l102 sig_type=std_logic lab=state}
C {lab_pin.sym} 580 1840 0 1 {name=l103 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 580 1810 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {mux: with C0 high C1 takes the inverse of C2} 670 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1810 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1780 0 1 {name=l105 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 1100 1810 0 0 {name=l106 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1140 1840 0 1 {name=l107 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 1140 1810 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {matches M26} 1230 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1810 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1780 0 1 {name=l109 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 1660 1810 0 0 {name=l110 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1700 1840 0 1 {name=l111 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1700 1810 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {matches M26, with C0 low C1 holds} 1790 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2070 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2040 0 1 {name=l113 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 2070 0 0 {name=l114 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 2100 0 1 {name=l115 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 20 2070 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {matches M26} 110 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2070 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2040 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2070 0 0 {name=l118 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 2100 0 1 {name=l119 sig_type=std_logic lab=nand1_p}
C {lab_pin.sym} 580 2070 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {latch open while F4 is high, so C1
changes on the rising edge after C0} 670 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2070 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2040 0 1 {name=l121 sig_type=std_logic lab=nand1_p}
C {lab_pin.sym} 1100 2070 0 0 {name=l122 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 1140 2100 0 1 {name=l123 sig_type=std_logic lab=hold1_n}
C {lab_pin.sym} 1140 2070 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {matches M30} 1230 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2070 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2040 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2070 0 0 {name=l126 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1700 2100 0 1 {name=l127 sig_type=std_logic lab=hold1_n}
C {lab_pin.sym} 1700 2070 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {RSTB low holds C1 low whatever F4 does} 1790 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2330 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2300 0 1 {name=l129 sig_type=std_logic lab=hold1_n}
C {lab_pin.sym} -20 2330 0 0 {name=l130 sig_type=std_logic lab=latch1_in}
C {lab_pin.sym} 20 2360 0 1 {name=l131 sig_type=std_logic lab=nand1_a}
C {lab_pin.sym} 20 2330 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {matches M30} 110 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2330 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2300 0 1 {name=l133 sig_type=std_logic lab=nand1_a}
C {lab_pin.sym} 540 2330 0 0 {name=l134 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 580 2360 0 1 {name=l135 sig_type=std_logic lab=nand1_b}
C {lab_pin.sym} 580 2330 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {matches M32} 670 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2330 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2300 0 1 {name=l137 sig_type=std_logic lab=nand1_b}
C {lab_pin.sym} 1100 2330 0 0 {name=l138 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1140 2360 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2330 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {matches M30} 1230 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2330 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2300 0 1 {name=l141 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1660 2330 0 0 {name=l142 sig_type=std_logic lab=hold1_n}
C {lab_pin.sym} 1700 2360 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2330 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {drives C1 into phasesel} 1790 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2590 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2560 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2590 0 0 {name=l146 sig_type=std_logic lab=hold1_n}
C {lab_pin.sym} 20 2620 0 1 {name=l147 sig_type=std_logic lab=C1}
C {lab_pin.sym} 20 2590 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {matches M36} 110 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2590 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2560 0 1 {name=l149 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 540 2590 0 0 {name=l150 sig_type=std_logic lab=state}
C {lab_pin.sym} 580 2620 0 1 {name=l151 sig_type=std_logic lab=C2}
C {lab_pin.sym} 580 2590 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {mux: with C0 high C2 holds} 670 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2590 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2560 0 1 {name=l153 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1100 2590 0 0 {name=l154 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1140 2620 0 1 {name=l155 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 1140 2590 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {matches M38} 1230 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2590 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2560 0 1 {name=l157 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 1660 2590 0 0 {name=l158 sig_type=std_logic lab=state_n}
C {lab_pin.sym} 1700 2620 0 1 {name=l159 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1700 2590 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {matches M38, with C0 low C2 takes C1} 1790 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2850 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2820 0 1 {name=l161 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 2850 0 0 {name=l162 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 2880 0 1 {name=l163 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 20 2850 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {matches M38} 110 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2850 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2820 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2850 0 0 {name=l166 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 2880 0 1 {name=l167 sig_type=std_logic lab=inv2_p}
C {lab_pin.sym} 580 2850 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {matches M30} 670 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2850 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2820 0 1 {name=l169 sig_type=std_logic lab=inv2_p}
C {lab_pin.sym} 1100 2850 0 0 {name=l170 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 1140 2880 0 1 {name=l171 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 1140 2850 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {matches M30} 1230 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2850 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2820 0 1 {name=l173 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 1660 2850 0 0 {name=l174 sig_type=std_logic lab=latch2_in}
C {lab_pin.sym} 1700 2880 0 1 {name=l175 sig_type=std_logic lab=inv2_a}
C {lab_pin.sym} 1700 2850 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {matches M30} 1790 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3110 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3080 0 1 {name=l177 sig_type=std_logic lab=inv2_a}
C {lab_pin.sym} -20 3110 0 0 {name=l178 sig_type=std_logic lab=F4}
C {lab_pin.sym} 20 3140 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3110 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {matches M30} 110 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3110 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3080 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 3110 0 0 {name=l182 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 580 3140 0 1 {name=l183 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 580 3110 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {RSTB low holds C2 low whatever F4 does} 670 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3110 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3080 0 1 {name=l185 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1100 3110 0 0 {name=l186 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 1140 3140 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 3110 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {matches M36} 1230 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3110 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3080 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3110 0 0 {name=l190 sig_type=std_logic lab=hold2_n}
C {lab_pin.sym} 1700 3140 0 1 {name=l191 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1700 3110 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {matches M36} 1790 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3370 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3340 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3370 0 0 {name=l194 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 3400 0 1 {name=l195 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 3370 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {RSTB low holds stage2 high, F4 being
low while both amplifiers are deselected} 110 3330 0 0 0.2 0.2 {}
