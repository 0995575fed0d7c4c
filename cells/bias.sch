v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    Bias reference, current mirrors and VB replica
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Beta multiplier with its start-up, and the PMOS mirrors
that source 50 uA into the diode of each block.} -300 -330 0 0 0.25 0.25 {}
T {VB is a diode replica of the divider input device, so it
follows the NMOS threshold over corners.} -300 -250 0 0 0.25 0.25 {}
C {opin.sym} -280 -130 0 0 {name=p1 lab=IDCO}
C {opin.sym} -280 -100 0 0 {name=p2 lab=ID2MS}
C {opin.sym} -280 -70 0 0 {name=p3 lab=IPSEL}
C {opin.sym} -280 -40 0 0 {name=p4 lab=ICML}
C {opin.sym} -280 -10 0 0 {name=p5 lab=VB}
C {iopin.sym} -280 20 0 0 {name=p6 lab=VDD}
C {iopin.sym} -280 50 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror unit, 25 uA
long L for matching} 130 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M2 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 230 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {diode of the mirror} 550 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 860 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {beta multiplier unit
moderate inversion at 25 uA} 970 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=M4 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 230 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {four units against M3} 1390 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R1 w=1u l=16u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 0 490 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {16 squares, 4.3 kOhm
sets 25 uA a branch} 130 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 460 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 490 0 1 {name=l20 sig_type=std_logic lab=pg}
T {0.3 pF, holds Vsg on supply steps
small to keep start-up fast} 550 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=M5 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 460 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 490 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 860 460 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 970 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 460 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l25 sig_type=std_logic lab=st}
C {lab_pin.sym} 1240 460 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 490 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {weak, so start-up acts until
ng is near its final level} 1390 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 720 0 0 {name=l30 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 750 0 1 {name=l31 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 720 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {start-up injection
reverse biased when running} 130 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=M8 l=1u w=8u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 720 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 750 0 1 {name=l35 sig_type=std_logic lab=IDCO}
C {lab_pin.sym} 440 720 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {eight times the unit, 200 uA, so the
tail filter of dcocore charges quickly} 550 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=M9 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 720 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 750 0 1 {name=l39 sig_type=std_logic lab=ID2MS}
C {lab_pin.sym} 860 720 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {twice the unit, 50 uA} 970 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 720 0 0 {name=M10 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 720 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 750 0 1 {name=l43 sig_type=std_logic lab=IPSEL}
C {lab_pin.sym} 1280 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {twice the unit, 50 uA} 1390 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M11 l=1u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 980 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1010 0 1 {name=l47 sig_type=std_logic lab=ICML}
C {lab_pin.sym} 20 980 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {twice the unit, 50 uA} 130 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 980 0 0 {name=M12 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 950 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 980 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 1010 0 1 {name=l51 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 980 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {25 uA into the replica} 550 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l53 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 980 0 0 {name=l54 sig_type=std_logic lab=VB}
C {lab_pin.sym} 860 1010 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 980 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum L as in the divider
0.55 V at 25 uA} 970 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 980 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l57 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1260 1010 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1.9 pF, shunts the divider's
4 GHz gate current} 1390 950 0 0 0.2 0.2 {}
