v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div2ms.sch    Master-slave CML divide-by-two, quadrature outputs
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {The master drives I and IB, the slave Q and QB, so Q lags I by one
input period, as in "A 1.75-GHz/3-V Dual-Modulus Divide-by-128/129 Prescaler in 0.7-um CMOS"
(Section III-B).} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -170 0 0 {name=p1 lab=CK}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=CKB}
C {ipin.sym} -280 -110 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -280 -80 0 0 {name=p4 lab=I}
C {opin.sym} -280 -50 0 0 {name=p5 lab=IB}
C {opin.sym} -280 -20 0 0 {name=p6 lab=Q}
C {opin.sym} -280 10 0 0 {name=p7 lab=QB}
C {iopin.sym} -280 40 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -280 70 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 250 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {mirror reference, long for matching} 110 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 250 0 0 {name=M2 l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l5 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 540 250 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {10 x 50 uA = 0.5 mA a latch} 670 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 250 0 0 {name=M3 l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 1 {name=l9 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1100 250 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1140 280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matches M2} 1230 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 250 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 220 0 1 {name=l13 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 1660 250 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1700 280 0 1 {name=l15 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1700 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {switches fully with the 0.27 V a side
of div2fast at its weakest} 1790 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l17 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} -20 510 0 0 {name=l18 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 540 0 1 {name=l19 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 20 510 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matches M4} 110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 510 0 0 {name=M6 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 1 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 540 510 0 0 {name=l22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 540 0 1 {name=l23 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 580 510 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {wide for a low Vgs, so that the tail
stays out of triode at 1.14 V} 670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 510 0 0 {name=M7 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 480 0 1 {name=l25 sig_type=std_logic lab=I}
C {lab_pin.sym} 1100 510 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 540 0 1 {name=l27 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 1140 510 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches M6} 1230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 510 0 0 {name=M8 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 480 0 1 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1660 510 0 0 {name=l30 sig_type=std_logic lab=I}
C {lab_pin.sym} 1700 540 0 1 {name=l31 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1700 510 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {latch pair, wide like the data pair,
so it regenerates at ss_hot} 1790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=M9 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l33 sig_type=std_logic lab=I}
C {lab_pin.sym} -20 770 0 0 {name=l34 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 800 0 1 {name=l35 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 20 770 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches M8} 110 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 770 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 740 0 1 {name=l37 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 540 770 0 0 {name=l38 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 800 0 1 {name=l39 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 580 770 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches M4} 670 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 770 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 740 0 1 {name=l41 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1100 770 0 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1140 800 0 1 {name=l43 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1140 770 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches M4} 1230 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 770 0 0 {name=M12 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 740 0 1 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 770 0 0 {name=l46 sig_type=std_logic lab=I}
C {lab_pin.sym} 1700 800 0 1 {name=l47 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 1700 770 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matches M6} 1790 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=M13 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 1030 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1060 0 1 {name=l51 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 20 1030 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matches M6} 110 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1030 0 0 {name=M14 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 1 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 1030 0 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 1060 0 1 {name=l55 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 580 1030 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matches M8} 670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1030 0 0 {name=M15 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1000 0 1 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1100 1030 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 1060 0 1 {name=l59 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1140 1030 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matches M8} 1230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1030 0 0 {name=R1 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 1000 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 1060 0 1 {name=l62 sig_type=std_logic lab=I}
T {1.1 kOhm, 0.25 V a side into phasesel} 1790 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1290 0 0 {name=R2 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1260 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1320 0 1 {name=l64 sig_type=std_logic lab=IB}
T {matches R1} 110 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1290 0 0 {name=R3 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 560 1260 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 1320 0 1 {name=l66 sig_type=std_logic lab=Q}
T {matches R1} 670 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1290 0 0 {name=R4 w=1u l=4u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1120 1260 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1320 0 1 {name=l68 sig_type=std_logic lab=QB}
T {matches R1} 1230 1250 0 0 0.2 0.2 {}
