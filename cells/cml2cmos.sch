v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml2cmos.sch    AC-coupled CML to CMOS converter and clock driver
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Both halves of the first stage are kept so that OP and ON see the same load.
Only the OP half drives the output chain.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -210 0 0 {name=p1 lab=OP}
C {ipin.sym} -280 -180 0 0 {name=p2 lab=ON}
C {opin.sym} -280 -150 0 0 {name=p3 lab=CLKOUT}
C {iopin.sym} -280 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -90 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=OP}
C {lab_pin.sym} 0 90 0 1 {name=l2 sig_type=std_logic lab=ga}
T {96 fF, passes 90% of the swing} 130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=R1 w=0.5u l=38u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 90 0 1 {name=l4 sig_type=std_logic lab=a1}
T {20 kOhm, corner near 80 MHz} 550 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l5 sig_type=std_logic lab=ON}
C {lab_pin.sym} 840 90 0 1 {name=l6 sig_type=std_logic lab=gb}
T {same load on ON as on OP} 970 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=R2 w=0.5u l=38u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1260 90 0 1 {name=l8 sig_type=std_logic lab=b1}
T {matches R1} 1390 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {self-biased at its trip point} 130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l14 sig_type=std_logic lab=ga}
C {lab_pin.sym} 440 350 0 1 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} 440 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {P/N of 2 balances the edges} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 320 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {fan-out of 1, the trip point is
near threshold at ss and -40 C} 970 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l22 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1280 350 0 1 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1280 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l25 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 580 0 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 610 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {fan-out of 2 from here} 130 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 580 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 580 0 0 {name=l30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 610 0 1 {name=l31 sig_type=std_logic lab=a3}
C {lab_pin.sym} 440 580 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l33 sig_type=std_logic lab=a4}
C {lab_pin.sym} 820 580 0 0 {name=l34 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 610 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 580 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 580 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 580 0 0 {name=l38 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1280 610 0 1 {name=l39 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1280 580 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l41 sig_type=std_logic lab=CLKOUT}
C {lab_pin.sym} -20 840 0 0 {name=l42 sig_type=std_logic lab=a4}
C {lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {driver plus 100 fF, fan-out near 2.5} 130 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=M10 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 840 0 0 {name=l46 sig_type=std_logic lab=a4}
C {lab_pin.sym} 440 870 0 1 {name=l47 sig_type=std_logic lab=CLKOUT}
C {lab_pin.sym} 440 840 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2 um fingers, a 32 um finger
is slowed by its gate resistance} 550 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 840 0 0 {name=l50 sig_type=std_logic lab=gb}
C {lab_pin.sym} 860 870 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 840 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {dummy of the first stage on ON} 970 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 840 0 0 {name=l54 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 870 0 1 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 840 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 1100 0 0 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {loads b1 as a2 loads a1} 130 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1100 0 0 {name=l62 sig_type=std_logic lab=b1}
C {lab_pin.sym} 440 1130 0 1 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 1100 0 1 {name=l64 sig_type=std_logic lab=VDD}
