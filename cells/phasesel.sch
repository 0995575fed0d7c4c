v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
phasesel.sch    Switchable amplifiers and latched phase selection
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Each amplifier converts its phase to single-ended CMOS levels, with a
polarity latched from C1 or C2 while it is deselected. A latch for each
amplifier holds its enable into the AND-OR gate that forms F4. A make is
written from C0 or C0B only while the phase is low or the other phase holds
F4 high, and a break only while the other phase holds F4 high. An enable
falls on a current-limited ramp, so the old amplifier leaves the gate
slowly, after the new one has taken F4, as in the smooth phase transfer of
"A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS"
(Section III-C).} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=I}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=IB}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=Q}
C {ipin.sym} -280 -80 0 0 {name=p4 lab=QB}
C {ipin.sym} -280 -50 0 0 {name=p5 lab=C0}
C {ipin.sym} -280 -20 0 0 {name=p6 lab=C0B}
C {ipin.sym} -280 10 0 0 {name=p7 lab=C1}
C {ipin.sym} -280 40 0 0 {name=p8 lab=C2}
C {ipin.sym} -280 70 0 0 {name=p9 lab=RSTB}
C {ipin.sym} -280 100 0 0 {name=p10 lab=IBIAS}
C {opin.sym} -280 130 0 0 {name=p11 lab=F4}
C {iopin.sym} -280 160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -280 190 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 370 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 400 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {mirror reference, long for matching} 110 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 370 0 0 {name=M2 l=0.5u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 340 0 1 {name=l5 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 540 370 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 400 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 370 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {14 x 50 uA, sets the output slew} 670 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 370 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 340 0 1 {name=l9 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 1100 370 0 0 {name=l10 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 1140 400 0 1 {name=l11 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 1140 370 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {polarity switch, wide for a small drop} 1230 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 370 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 340 0 1 {name=l13 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1660 370 0 0 {name=l14 sig_type=std_logic lab=pol_ib}
C {lab_pin.sym} 1700 400 0 1 {name=l15 sig_type=std_logic lab=tail_i}
C {lab_pin.sym} 1700 370 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches M3} 1790 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l17 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} -20 630 0 0 {name=l18 sig_type=std_logic lab=I}
C {lab_pin.sym} 20 660 0 1 {name=l19 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair, steers the whole tail
with the 0.25 V a side from div2ms} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 630 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 1 {name=l21 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 540 630 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 660 0 1 {name=l23 sig_type=std_logic lab=pos_i}
C {lab_pin.sym} 580 630 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches M5} 670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 630 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 600 0 1 {name=l25 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 1100 630 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1140 660 0 1 {name=l27 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1140 630 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches M5} 1230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 630 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 600 0 1 {name=l29 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1660 630 0 0 {name=l30 sig_type=std_logic lab=I}
C {lab_pin.sym} 1700 660 0 1 {name=l31 sig_type=std_logic lab=neg_i}
C {lab_pin.sym} 1700 630 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches M5} 1790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=M9 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 890 0 0 {name=l34 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 20 920 0 1 {name=l35 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 20 890 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {mirror load, long and wide for matching, since
its error moves both polarities of the amplifier} 110 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 890 0 0 {name=M10 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 860 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 890 0 0 {name=l38 sig_type=std_logic lab=mirror_i}
C {lab_pin.sym} 580 920 0 1 {name=l39 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 580 890 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matches M9} 670 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 890 0 0 {name=M11 l=0.5u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 860 0 1 {name=l41 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 1100 890 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 920 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 890 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches M2} 1230 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 890 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 860 0 1 {name=l45 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 1660 890 0 0 {name=l46 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 1700 920 0 1 {name=l47 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 1700 890 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matches M3} 1790 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l49 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} -20 1150 0 0 {name=l50 sig_type=std_logic lab=pol_qb}
C {lab_pin.sym} 20 1180 0 1 {name=l51 sig_type=std_logic lab=tail_q}
C {lab_pin.sym} 20 1150 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches M3} 110 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1150 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1120 0 1 {name=l53 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 540 1150 0 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 1180 0 1 {name=l55 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 580 1150 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M5} 670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1150 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1120 0 1 {name=l57 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1100 1150 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 1180 0 1 {name=l59 sig_type=std_logic lab=pos_q}
C {lab_pin.sym} 1140 1150 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches M5} 1230 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1150 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1120 0 1 {name=l61 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 1660 1150 0 0 {name=l62 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 1180 0 1 {name=l63 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} 1700 1150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {matches M5} 1790 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1410 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 1 {name=l65 sig_type=std_logic lab=out_q}
C {lab_pin.sym} -20 1410 0 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1440 0 1 {name=l67 sig_type=std_logic lab=neg_q}
C {lab_pin.sym} 20 1410 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches M5} 110 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1410 0 0 {name=M18 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1380 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1410 0 0 {name=l70 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 580 1440 0 1 {name=l71 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 580 1410 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {matches M9} 670 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1410 0 0 {name=M19 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1380 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1410 0 0 {name=l74 sig_type=std_logic lab=mirror_q}
C {lab_pin.sym} 1140 1440 0 1 {name=l75 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1140 1410 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches M9} 1230 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1410 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1380 0 1 {name=l77 sig_type=std_logic lab=pol_ib}
C {lab_pin.sym} 1660 1410 0 0 {name=l78 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 1700 1440 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1410 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {static complement of the
latched polarity} 1790 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1670 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1670 0 0 {name=l82 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 20 1700 0 1 {name=l83 sig_type=std_logic lab=pol_ib}
C {lab_pin.sym} 20 1670 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches M20} 110 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1670 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1640 0 1 {name=l85 sig_type=std_logic lab=pol_qb}
C {lab_pin.sym} 540 1670 0 0 {name=l86 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 580 1700 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1670 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {matches M20} 670 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1670 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1640 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1670 0 0 {name=l90 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 1140 1700 0 1 {name=l91 sig_type=std_logic lab=pol_qb}
C {lab_pin.sym} 1140 1670 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {matches M20} 1230 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1670 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1640 0 1 {name=l93 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 1660 1670 0 0 {name=l94 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1700 1700 0 1 {name=l95 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1700 1670 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {C1 passes only while the I
amplifier is deselected} 1790 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=l97 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 1930 0 0 {name=l98 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 1960 0 1 {name=l99 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 20 1930 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {matches M24} 110 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1930 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1900 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1930 0 0 {name=l102 sig_type=std_logic lab=pol_ib}
C {lab_pin.sym} 580 1960 0 1 {name=l103 sig_type=std_logic lab=hold_ip}
C {lab_pin.sym} 580 1930 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {holds the polarity while selected} 670 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1930 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1900 0 1 {name=l105 sig_type=std_logic lab=hold_ip}
C {lab_pin.sym} 1100 1930 0 0 {name=l106 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1140 1960 0 1 {name=l107 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 1140 1930 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {matches M26} 1230 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1930 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1900 0 1 {name=l109 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 1660 1930 0 0 {name=l110 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1700 1960 0 1 {name=l111 sig_type=std_logic lab=hold_in}
C {lab_pin.sym} 1700 1930 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {matches M26} 1790 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2190 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 1 {name=l113 sig_type=std_logic lab=hold_in}
C {lab_pin.sym} -20 2190 0 0 {name=l114 sig_type=std_logic lab=pol_ib}
C {lab_pin.sym} 20 2220 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2190 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {matches M26} 110 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2190 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2160 0 1 {name=l117 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 540 2190 0 0 {name=l118 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 580 2220 0 1 {name=l119 sig_type=std_logic lab=C2}
C {lab_pin.sym} 580 2190 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {matches M24} 670 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2190 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2160 0 1 {name=l121 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1100 2190 0 0 {name=l122 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1140 2220 0 1 {name=l123 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 1140 2190 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {matches M24} 1230 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2190 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2160 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2190 0 0 {name=l126 sig_type=std_logic lab=pol_qb}
C {lab_pin.sym} 1700 2220 0 1 {name=l127 sig_type=std_logic lab=hold_qp}
C {lab_pin.sym} 1700 2190 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {matches M26} 1790 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2450 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l129 sig_type=std_logic lab=hold_qp}
C {lab_pin.sym} -20 2450 0 0 {name=l130 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 20 2480 0 1 {name=l131 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 20 2450 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {matches M26} 110 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2450 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2420 0 1 {name=l133 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 540 2450 0 0 {name=l134 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 580 2480 0 1 {name=l135 sig_type=std_logic lab=hold_qn}
C {lab_pin.sym} 580 2450 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {matches M26} 670 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2450 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2420 0 1 {name=l137 sig_type=std_logic lab=hold_qn}
C {lab_pin.sym} 1100 2450 0 0 {name=l138 sig_type=std_logic lab=pol_qb}
C {lab_pin.sym} 1140 2480 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2450 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {matches M26} 1230 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2450 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2420 0 1 {name=l141 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1660 2450 0 0 {name=l142 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1700 2480 0 1 {name=l143 sig_type=std_logic lab=nand_i}
C {lab_pin.sym} 1700 2450 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {sel_i serves the windows only, so it is light} 1790 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2710 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2680 0 1 {name=l145 sig_type=std_logic lab=nand_i}
C {lab_pin.sym} -20 2710 0 0 {name=l146 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 2740 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2710 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {enable, so sel_i falls fast} 110 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2710 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2680 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2710 0 0 {name=l150 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 580 2740 0 1 {name=l151 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 580 2710 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {matches M36} 670 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2710 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2680 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2710 0 0 {name=l154 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1140 2740 0 1 {name=l155 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1140 2710 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {holds sel_i high while deselected} 1230 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2710 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2680 0 1 {name=l157 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1660 2710 0 0 {name=l158 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1700 2740 0 1 {name=l159 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} 1700 2710 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {matches M36} 1790 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2970 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2940 0 1 {name=l161 sig_type=std_logic lab=nand_q}
C {lab_pin.sym} -20 2970 0 0 {name=l162 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 20 3000 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2970 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {matches M37} 110 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2970 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2940 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2970 0 0 {name=l166 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 580 3000 0 1 {name=l167 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 580 2970 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {matches M36} 670 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2970 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2940 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2970 0 0 {name=l170 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1140 3000 0 1 {name=l171 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1140 2970 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {matches M39} 1230 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2970 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2940 0 1 {name=l173 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1660 2970 0 0 {name=l174 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1700 3000 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2970 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {reset, static while RSTB is low} 1790 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3230 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3200 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3230 0 0 {name=l178 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 3260 0 1 {name=l179 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 3230 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {matches M44} 110 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3230 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3200 0 1 {name=l181 sig_type=std_logic lab=pol_i}
C {lab_pin.sym} 540 3230 0 0 {name=l182 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 3260 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 3230 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {reset holds the I polarity at I} 670 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3230 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3200 0 1 {name=l185 sig_type=std_logic lab=pol_q}
C {lab_pin.sym} 1100 3230 0 0 {name=l186 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1140 3260 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 3230 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {reset holds the Q polarity at Q} 1230 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3230 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3200 0 1 {name=l189 sig_type=std_logic lab=win_i}
C {lab_pin.sym} 1660 3230 0 0 {name=l190 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1700 3260 0 1 {name=l191 sig_type=std_logic lab=win_i_s}
C {lab_pin.sym} 1700 3230 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {make window: I low, or Q selected and
high. Small, to load out_i and sel_q little} 1790 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3490 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3460 0 1 {name=l193 sig_type=std_logic lab=win_i_s}
C {lab_pin.sym} -20 3490 0 0 {name=l194 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 20 3520 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3490 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {matches M48} 110 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3490 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3460 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 3490 0 0 {name=l198 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 580 3520 0 1 {name=l199 sig_type=std_logic lab=win_i}
C {lab_pin.sym} 580 3490 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {matches M48} 670 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3490 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3460 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 3490 0 0 {name=l202 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1140 3520 0 1 {name=l203 sig_type=std_logic lab=win_i}
C {lab_pin.sym} 1140 3490 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {matches M48} 1230 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3490 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3460 0 1 {name=l205 sig_type=std_logic lab=brk_i}
C {lab_pin.sym} 1660 3490 0 0 {name=l206 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 1700 3520 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 3490 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {break window: Q selected and high} 1790 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3750 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3720 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3750 0 0 {name=l210 sig_type=std_logic lab=sel_q}
C {lab_pin.sym} 20 3780 0 1 {name=l211 sig_type=std_logic lab=brk_i}
C {lab_pin.sym} 20 3750 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {matches M52} 110 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3750 0 0 {name=M54 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3720 0 1 {name=l213 sig_type=std_logic lab=mib}
C {lab_pin.sym} 540 3750 0 0 {name=l214 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 580 3780 0 1 {name=l215 sig_type=std_logic lab=mk_i}
C {lab_pin.sym} 580 3750 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {make on C0B, stronger than the break, so that a
make wins while C0 and C0B are both high} 670 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3750 0 0 {name=M55 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3720 0 1 {name=l217 sig_type=std_logic lab=mk_i}
C {lab_pin.sym} 1100 3750 0 0 {name=l218 sig_type=std_logic lab=win_i}
C {lab_pin.sym} 1140 3780 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 3750 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {matches M54} 1230 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3750 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3720 0 1 {name=l221 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1660 3750 0 0 {name=l222 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1700 3780 0 1 {name=l223 sig_type=std_logic lab=bk_i}
C {lab_pin.sym} 1700 3750 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {break on C0, still three times the keeper} 1790 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4010 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3980 0 1 {name=l225 sig_type=std_logic lab=bk_i}
C {lab_pin.sym} -20 4010 0 0 {name=l226 sig_type=std_logic lab=brk_i}
C {lab_pin.sym} 20 4040 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4010 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {matches M56} 110 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4010 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3980 0 1 {name=l229 sig_type=std_logic lab=mi}
C {lab_pin.sym} 540 4010 0 0 {name=l230 sig_type=std_logic lab=mib}
C {lab_pin.sym} 580 4040 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 4010 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {keeper, weak against the writes} 670 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4010 0 0 {name=M59 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3980 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 4010 0 0 {name=l234 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1140 4040 0 1 {name=l235 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1140 4010 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {keeper, a third of the break stack} 1230 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4010 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3980 0 1 {name=l237 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1660 4010 0 0 {name=l238 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1700 4040 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 4010 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {matches M58} 1790 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4270 0 0 {name=M61 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4240 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4270 0 0 {name=l242 sig_type=std_logic lab=mi}
C {lab_pin.sym} 20 4300 0 1 {name=l243 sig_type=std_logic lab=mib}
C {lab_pin.sym} 20 4270 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {matches M59} 110 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4270 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4240 0 1 {name=l245 sig_type=std_logic lab=mi}
C {lab_pin.sym} 540 4270 0 0 {name=l246 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 4300 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 4270 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {reset deselects I} 670 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4270 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4240 0 1 {name=l249 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1100 4270 0 0 {name=l250 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1140 4300 0 1 {name=l251 sig_type=std_logic lab=slope_i}
C {lab_pin.sym} 1140 4270 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {break side of the enable driver,
through the slope limit} 1230 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4270 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4240 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 4270 0 0 {name=l254 sig_type=std_logic lab=mib}
C {lab_pin.sym} 1700 4300 0 1 {name=l255 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1700 4270 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {make side, fast, so the make keeps its lead} 1790 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4530 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4500 0 1 {name=l257 sig_type=std_logic lab=win_q}
C {lab_pin.sym} -20 4530 0 0 {name=l258 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 20 4560 0 1 {name=l259 sig_type=std_logic lab=win_q_s}
C {lab_pin.sym} 20 4530 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {matches M48} 110 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4530 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4500 0 1 {name=l261 sig_type=std_logic lab=win_q_s}
C {lab_pin.sym} 540 4530 0 0 {name=l262 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 580 4560 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 4530 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {matches M65} 670 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4530 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 4500 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 4530 0 0 {name=l266 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1140 4560 0 1 {name=l267 sig_type=std_logic lab=win_q}
C {lab_pin.sym} 1140 4530 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {matches M65} 1230 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4530 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4500 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 4530 0 0 {name=l270 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1700 4560 0 1 {name=l271 sig_type=std_logic lab=win_q}
C {lab_pin.sym} 1700 4530 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {matches M65} 1790 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4790 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4760 0 1 {name=l273 sig_type=std_logic lab=brk_q}
C {lab_pin.sym} -20 4790 0 0 {name=l274 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 20 4820 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4790 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {matches M52} 110 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4790 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4760 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 4790 0 0 {name=l278 sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 580 4820 0 1 {name=l279 sig_type=std_logic lab=brk_q}
C {lab_pin.sym} 580 4790 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {matches M53} 670 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4790 0 0 {name=M71 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4760 0 1 {name=l281 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1100 4790 0 0 {name=l282 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1140 4820 0 1 {name=l283 sig_type=std_logic lab=mk_q}
C {lab_pin.sym} 1140 4790 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {make on C0, matches M54} 1230 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4790 0 0 {name=M72 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4760 0 1 {name=l285 sig_type=std_logic lab=mk_q}
C {lab_pin.sym} 1660 4790 0 0 {name=l286 sig_type=std_logic lab=win_q}
C {lab_pin.sym} 1700 4820 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 4790 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {matches M54} 1790 4750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5050 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5020 0 1 {name=l289 sig_type=std_logic lab=mq}
C {lab_pin.sym} -20 5050 0 0 {name=l290 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 20 5080 0 1 {name=l291 sig_type=std_logic lab=bk_q}
C {lab_pin.sym} 20 5050 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {break on C0B, matches M56} 110 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5050 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5020 0 1 {name=l293 sig_type=std_logic lab=bk_q}
C {lab_pin.sym} 540 5050 0 0 {name=l294 sig_type=std_logic lab=brk_q}
C {lab_pin.sym} 580 5080 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 5050 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {matches M56} 670 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5050 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5020 0 1 {name=l297 sig_type=std_logic lab=mq}
C {lab_pin.sym} 1100 5050 0 0 {name=l298 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1140 5080 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 5050 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {matches M58} 1230 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5050 0 0 {name=M76 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5020 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 5050 0 0 {name=l302 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1700 5080 0 1 {name=l303 sig_type=std_logic lab=mq}
C {lab_pin.sym} 1700 5050 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {matches M59} 1790 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5310 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5280 0 1 {name=l305 sig_type=std_logic lab=mqb}
C {lab_pin.sym} -20 5310 0 0 {name=l306 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 5340 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5310 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {matches M58} 110 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 5310 0 0 {name=M78 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5280 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 5310 0 0 {name=l310 sig_type=std_logic lab=mq}
C {lab_pin.sym} 580 5340 0 1 {name=l311 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 580 5310 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {matches M59} 670 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5310 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5280 0 1 {name=l313 sig_type=std_logic lab=mq}
C {lab_pin.sym} 1100 5310 0 0 {name=l314 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1140 5340 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 5310 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {reset deselects Q} 1230 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5310 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5280 0 1 {name=l317 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1660 5310 0 0 {name=l318 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 1700 5340 0 1 {name=l319 sig_type=std_logic lab=slope_q}
C {lab_pin.sym} 1700 5310 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {matches M63} 1790 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5570 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5540 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 5570 0 0 {name=l322 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 20 5600 0 1 {name=l323 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 20 5570 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {matches M64} 110 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5570 0 0 {name=M82 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5540 0 1 {name=l325 sig_type=std_logic lab=slope_i}
C {lab_pin.sym} 540 5570 0 0 {name=l326 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 5600 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 5570 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {slope limit, 3 x 50 uA into en_i, so a break
ramps over about 145 ps at tt} 670 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5570 0 0 {name=M83 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5540 0 1 {name=l329 sig_type=std_logic lab=slope_q}
C {lab_pin.sym} 1100 5570 0 0 {name=l330 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 5600 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 5570 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {matches M82} 1230 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5570 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5540 0 1 {name=l333 sig_type=std_logic lab=merged}
C {lab_pin.sym} 1660 5570 0 0 {name=l334 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1700 5600 0 1 {name=l335 sig_type=std_logic lab=and_i}
C {lab_pin.sym} 1700 5570 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {AND-OR gate. Its output device is the only one
of its own that the I edge passes after out_i} 1790 5530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5830 0 0 {name=M85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5800 0 1 {name=l337 sig_type=std_logic lab=and_i}
C {lab_pin.sym} -20 5830 0 0 {name=l338 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 5860 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5830 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {matches M84} 110 5790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5830 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5800 0 1 {name=l341 sig_type=std_logic lab=merged}
C {lab_pin.sym} 540 5830 0 0 {name=l342 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 580 5860 0 1 {name=l343 sig_type=std_logic lab=and_q}
C {lab_pin.sym} 580 5830 0 1 {name=l344 sig_type=std_logic lab=VSS}
T {matches M84} 670 5790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5830 0 0 {name=M87 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5800 0 1 {name=l345 sig_type=std_logic lab=and_q}
C {lab_pin.sym} 1100 5830 0 0 {name=l346 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1140 5860 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 5830 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {matches M84} 1230 5790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5830 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5800 0 1 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 5830 0 0 {name=l350 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1700 5860 0 1 {name=l351 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 1700 5830 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {two pull-up stacks in opposite order,
so both amplifiers see the same F4 fall} 1790 5790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6090 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6060 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 6090 0 0 {name=l354 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 6120 0 1 {name=l355 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 20 6090 0 1 {name=l356 sig_type=std_logic lab=VDD}
T {matches M88} 110 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 6090 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 6060 0 1 {name=l357 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 540 6090 0 0 {name=l358 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 580 6120 0 1 {name=l359 sig_type=std_logic lab=merged}
C {lab_pin.sym} 580 6090 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {matches M88} 670 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 6090 0 0 {name=M91 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 6060 0 1 {name=l361 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 1100 6090 0 0 {name=l362 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1140 6120 0 1 {name=l363 sig_type=std_logic lab=merged}
C {lab_pin.sym} 1140 6090 0 1 {name=l364 sig_type=std_logic lab=VDD}
T {matches M88} 1230 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6090 0 0 {name=M92 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 6060 0 1 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 6090 0 0 {name=l366 sig_type=std_logic lab=out_q}
C {lab_pin.sym} 1700 6120 0 1 {name=l367 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 1700 6090 0 1 {name=l368 sig_type=std_logic lab=VDD}
T {matches M88} 1790 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6350 0 0 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6320 0 1 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 6350 0 0 {name=l370 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 20 6380 0 1 {name=l371 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 20 6350 0 1 {name=l372 sig_type=std_logic lab=VDD}
T {matches M88} 110 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 6350 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 6320 0 1 {name=l373 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 540 6350 0 0 {name=l374 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 580 6380 0 1 {name=l375 sig_type=std_logic lab=merged}
C {lab_pin.sym} 580 6350 0 1 {name=l376 sig_type=std_logic lab=VDD}
T {matches M88} 670 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 6350 0 0 {name=M95 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 6320 0 1 {name=l377 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 1100 6350 0 0 {name=l378 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1140 6380 0 1 {name=l379 sig_type=std_logic lab=merged}
C {lab_pin.sym} 1140 6350 0 1 {name=l380 sig_type=std_logic lab=VDD}
T {matches M88} 1230 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 6350 0 0 {name=M96 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6320 0 1 {name=l381 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1660 6350 0 0 {name=l382 sig_type=std_logic lab=merged}
C {lab_pin.sym} 1700 6380 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 6350 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {shared by both amplifiers, drives the
counters and pscctrl, about 60 fF} 1790 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6610 0 0 {name=M97 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6580 0 1 {name=l385 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 6610 0 0 {name=l386 sig_type=std_logic lab=merged}
C {lab_pin.sym} 20 6640 0 1 {name=l387 sig_type=std_logic lab=F4}
C {lab_pin.sym} 20 6610 0 1 {name=l388 sig_type=std_logic lab=VDD}
T {matches M96} 110 6570 0 0 0.2 0.2 {}
