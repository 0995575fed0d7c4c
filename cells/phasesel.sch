v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
phasesel.sch    Switchable amplifiers and NAND phase selection
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Each amplifier converts its phase to single-ended CMOS levels, with a
polarity set by C1 or C2, and the NAND gates pick one of them by C0
as in "A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS"
(Section III-C).} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=I}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=IB}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=Q}
C {ipin.sym} -280 -80 0 0 {name=p4 lab=QB}
C {ipin.sym} -280 -50 0 0 {name=p5 lab=C0}
C {ipin.sym} -280 -20 0 0 {name=p6 lab=C1}
C {ipin.sym} -280 10 0 0 {name=p7 lab=C2}
C {ipin.sym} -280 40 0 0 {name=p8 lab=IBIAS}
C {opin.sym} -280 70 0 0 {name=p9 lab=F4}
C {iopin.sym} -280 100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -280 130 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 310 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 340 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {mirror reference, long for matching} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=M2 l=0.5u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 1 {name=l5 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 540 310 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 340 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 310 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {9 x 50 uA, about 0.31 mA in use (M9)} 670 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 310 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 280 0 1 {name=l9 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 1100 310 0 0 {name=l10 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1140 340 0 1 {name=l11 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 1140 310 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {polarity switch, wide for a small drop} 1230 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 310 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 280 0 1 {name=l13 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1660 310 0 0 {name=l14 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1700 340 0 1 {name=l15 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 1700 310 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches M3} 1790 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l17 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} -20 570 0 0 {name=l18 sig_type=std_logic lab=I}
C {lab_pin.sym} 20 600 0 1 {name=l19 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 20 570 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair, steers the whole tail
with the 0.25 V a side from div2ms} 110 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 570 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 1 {name=l21 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 540 570 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 600 0 1 {name=l23 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 580 570 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches M5} 670 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 570 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 540 0 1 {name=l25 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 1100 570 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1140 600 0 1 {name=l27 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1140 570 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches M5} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 570 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 540 0 1 {name=l29 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1660 570 0 0 {name=l30 sig_type=std_logic lab=I}
C {lab_pin.sym} 1700 600 0 1 {name=l31 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1700 570 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches M5} 1790 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l33 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} -20 830 0 0 {name=l34 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 20 800 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {mirror load, as wide as the pair. At full swing
it takes the headroom and holds the tail in triode} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 830 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 860 0 1 {name=l37 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 540 830 0 0 {name=l38 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 580 800 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 830 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matches M9} 670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 830 0 0 {name=M11 l=0.5u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 800 0 1 {name=l41 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 1100 830 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 860 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 830 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches M2} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 830 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 800 0 1 {name=l45 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 1660 830 0 0 {name=l46 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1700 860 0 1 {name=l47 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 1700 830 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matches M3} 1790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1090 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1060 0 1 {name=l49 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} -20 1090 0 0 {name=l50 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 20 1120 0 1 {name=l51 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 20 1090 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches M3} 110 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1090 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1060 0 1 {name=l53 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 540 1090 0 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 1120 0 1 {name=l55 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 580 1090 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M5} 670 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1090 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1060 0 1 {name=l57 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1100 1090 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 1120 0 1 {name=l59 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 1140 1090 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches M5} 1230 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1090 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1060 0 1 {name=l61 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 1660 1090 0 0 {name=l62 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 1120 0 1 {name=l63 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} 1700 1090 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {matches M5} 1790 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l65 sig_type=std_logic lab=out_q}
C {lab_pin.sym} -20 1350 0 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1380 0 1 {name=l67 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} 20 1350 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches M5} 110 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1350 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1380 0 1 {name=l69 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 540 1350 0 0 {name=l70 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 580 1320 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1350 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {matches M10} 670 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1350 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1380 0 1 {name=l73 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1100 1350 0 0 {name=l74 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 1140 1320 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1350 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches M10} 1230 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1350 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1320 0 1 {name=l77 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1660 1350 0 0 {name=l78 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1700 1380 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1350 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {static polarity control} 1790 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1610 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 1 {name=l81 sig_type=std_logic lab=C1B}
C {lab_pin.sym} -20 1610 0 0 {name=l82 sig_type=std_logic lab=C1}
C {lab_pin.sym} 20 1580 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1610 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches M20} 110 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1610 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1580 0 1 {name=l85 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 540 1610 0 0 {name=l86 sig_type=std_logic lab=C2}
C {lab_pin.sym} 580 1640 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1610 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {matches M20} 670 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1610 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1640 0 1 {name=l89 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 1100 1610 0 0 {name=l90 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1140 1580 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1610 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {matches M20} 1230 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1610 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1580 0 1 {name=l93 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1660 1610 0 0 {name=l94 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1700 1640 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1610 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {fast, so the I gate follows C0
with little delay} 1790 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=l97 sig_type=std_logic lab=C0B}
C {lab_pin.sym} -20 1870 0 0 {name=l98 sig_type=std_logic lab=C0}
C {lab_pin.sym} 20 1840 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1870 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {matches M24} 110 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1870 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1840 0 1 {name=l101 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 540 1870 0 0 {name=l102 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 580 1900 0 1 {name=l103 sig_type=std_logic lab=nand_i}
C {lab_pin.sym} 580 1870 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {signal input next to the output} 670 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1870 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1840 0 1 {name=l105 sig_type=std_logic lab=nand_i}
C {lab_pin.sym} 1100 1870 0 0 {name=l106 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1140 1900 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1870 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {strong enable, low threshold,
so the new phase is enabled before the old one drops} 1230 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1870 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1900 0 1 {name=l109 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1660 1870 0 0 {name=l110 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1700 1840 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1870 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {matches M26} 1790 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2130 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 1 {name=l113 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} -20 2130 0 0 {name=l114 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 20 2100 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2130 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {weak, low enable threshold} 110 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2130 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2100 0 1 {name=l117 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 540 2130 0 0 {name=l118 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 580 2160 0 1 {name=l119 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 580 2130 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {matches M26} 670 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2130 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2100 0 1 {name=l121 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 1100 2130 0 0 {name=l122 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1140 2160 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2130 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {matches M27} 1230 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2130 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2160 0 1 {name=l125 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1660 2130 0 0 {name=l126 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1700 2100 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2130 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {matches M26} 1790 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2390 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l129 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} -20 2390 0 0 {name=l130 sig_type=std_logic lab=C0}
C {lab_pin.sym} 20 2360 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2390 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {matches M29} 110 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2390 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2360 0 1 {name=l133 sig_type=std_logic lab=F4}
C {lab_pin.sym} 540 2390 0 0 {name=l134 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 580 2420 0 1 {name=l135 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 580 2390 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {two stacks in opposite order,
so I and Q reach F4 with the same delay} 670 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2390 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2360 0 1 {name=l137 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 1100 2390 0 0 {name=l138 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1140 2420 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2390 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {matches M34} 1230 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2390 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2360 0 1 {name=l141 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1660 2390 0 0 {name=l142 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1700 2420 0 1 {name=l143 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 1700 2390 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {matches M34} 1790 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2620 0 1 {name=l145 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} -20 2650 0 0 {name=l146 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 20 2680 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2650 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {matches M34} 110 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2650 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2680 0 1 {name=l149 sig_type=std_logic lab=F4}
C {lab_pin.sym} 540 2650 0 0 {name=l150 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 580 2620 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 2650 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {drives the counters and pscctrl,
about 60 fF} 670 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2650 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2680 0 1 {name=l153 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1100 2650 0 0 {name=l154 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1140 2620 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 2650 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {matches M38} 1230 2610 0 0 0.2 0.2 {}
