v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div2fast.sch    Tail-less CML divide-by-two at the tank rate
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Each clock device is both switch and current source, as in the tail-less
flip-flop of "A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS"
(Section III-A). The gates are AC-coupled from the tank and biased from VB,
so they never see VDDA.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=LP}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=VB}
C {opin.sym} -280 -80 0 0 {name=p4 lab=Q}
C {opin.sym} -280 -50 0 0 {name=p5 lab=QB}
C {iopin.sym} -280 -20 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -280 10 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 190 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 160 0 1 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 220 0 1 {name=l2 sig_type=std_logic lab=gate_p}
T {150 fF against about 25 fF of gates
keeps 85% of the tank swing} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 190 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 560 160 0 1 {name=l3 sig_type=std_logic lab=LN}
C {lab_pin.sym} 560 220 0 1 {name=l4 sig_type=std_logic lab=gate_n}
T {matches C1} 670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 190 0 0 {name=R1 w=0.5u l=12u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1120 160 0 1 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1120 220 0 1 {name=l6 sig_type=std_logic lab=VB}
T {6 kOhm, bias corner near 150 MHz} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 190 0 0 {name=R2 w=0.5u l=12u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 160 0 1 {name=l7 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1680 220 0 1 {name=l8 sig_type=std_logic lab=VB}
T {matches R1} 1790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l9 sig_type=std_logic lab=master_track}
C {lab_pin.sym} -20 450 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {clock switch and current source in one, 12 um
is the least that divides at VB 0.45 V, ss_hot} 110 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 450 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 420 0 1 {name=l13 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 540 450 0 0 {name=l14 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 580 480 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 450 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches M1} 670 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 450 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 420 0 1 {name=l17 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1100 450 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 480 0 1 {name=l19 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 1140 450 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {data pair, wide for a low Vgs above the clock device} 1230 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 450 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 420 0 1 {name=l21 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1660 450 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 480 0 1 {name=l23 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 1700 450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches M3} 1790 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 710 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l25 sig_type=std_logic lab=master_n}
C {lab_pin.sym} -20 710 0 0 {name=l26 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 20 740 0 1 {name=l27 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 20 710 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {latch pair, as wide as the data pair, so that
tracking and holding load the outputs alike} 110 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 710 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 680 0 1 {name=l29 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 540 710 0 0 {name=l30 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 580 740 0 1 {name=l31 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 580 710 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches M5} 670 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 710 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 680 0 1 {name=l33 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 1100 710 0 0 {name=l34 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1140 740 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 710 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches M1} 1230 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 710 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 680 0 1 {name=l37 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1660 710 0 0 {name=l38 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1700 740 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 710 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches M1} 1790 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 940 0 1 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 970 0 0 {name=l42 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 20 1000 0 1 {name=l43 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 20 970 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches M3} 110 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 970 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 940 0 1 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 970 0 0 {name=l46 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 580 1000 0 1 {name=l47 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 580 970 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matches M3} 670 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 970 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 940 0 1 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1100 970 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 1000 0 1 {name=l51 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1140 970 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches M5} 1230 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 970 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 940 0 1 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 970 0 0 {name=l54 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 1000 0 1 {name=l55 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1700 970 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M5} 1790 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1230 0 0 {name=R3 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1200 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1260 0 1 {name=l58 sig_type=std_logic lab=master_p}
T {1.1 kOhm, 0.27 to 0.49 V a side, and a common
mode low enough for the stack of div2ms} 110 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1230 0 0 {name=R4 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 560 1200 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 1260 0 1 {name=l60 sig_type=std_logic lab=master_n}
T {matches R3} 670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1230 0 0 {name=R5 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1120 1200 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1260 0 1 {name=l62 sig_type=std_logic lab=Q}
T {matches R3} 1230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1230 0 0 {name=R6 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 1200 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 1260 0 1 {name=l64 sig_type=std_logic lab=QB}
T {matches R3} 1790 1190 0 0 0.2 0.2 {}
