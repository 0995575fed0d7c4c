v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rip_front.sch    Monitor input stage and clock enable
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {EN is latched while the clock is high and held while it is low, so a change
of EN does not cut a CK pulse short. CK stays high while EN is low.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -210 0 0 {name=p1 lab=X}
C {ipin.sym} -280 -180 0 0 {name=p2 lab=XB}
C {ipin.sym} -280 -150 0 0 {name=p3 lab=EN}
C {opin.sym} -280 -120 0 0 {name=p4 lab=CK}
C {iopin.sym} -280 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 -60 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 90 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 60 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {input wire} 130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 90 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 120 0 1 {name=l4 sig_type=std_logic lab=gx}
T {54 fF, large against the gate} 550 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 90 0 0 {name=R1 w=0.5u l=60u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 60 0 1 {name=l5 sig_type=std_logic lab=gx}
C {lab_pin.sym} 840 120 0 1 {name=l6 sig_type=std_logic lab=x1}
T {31 kOhm, corner near 90 MHz} 970 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 90 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 1 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 90 0 0 {name=l8 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1280 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {self-biased at its trip point
twice minimum L for gain} 1390 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l12 sig_type=std_logic lab=gx}
C {lab_pin.sym} 20 380 0 1 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 350 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 350 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 320 0 1 {name=l15 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 350 0 0 {name=l16 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 380 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 350 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {second gain stage, biased
by the first} 550 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 350 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 320 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 350 0 0 {name=l20 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 380 0 1 {name=l21 sig_type=std_logic lab=xc}
C {lab_pin.sym} 860 350 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1260 350 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 320 0 1 {name=l23 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1260 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input wire} 1390 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 610 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 580 0 1 {name=l25 sig_type=std_logic lab=XB}
C {lab_pin.sym} 0 640 0 1 {name=l26 sig_type=std_logic lab=gxb}
T {matches C2} 130 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 610 0 0 {name=R2 w=0.5u l=60u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 580 0 1 {name=l27 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 420 640 0 1 {name=l28 sig_type=std_logic lab=xb1}
T {matches R1} 550 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 610 0 0 {name=M5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 580 0 1 {name=l29 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 820 610 0 0 {name=l30 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 860 640 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 610 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches M1} 970 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 610 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 580 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 610 0 0 {name=l34 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 1280 640 0 1 {name=l35 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1280 610 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 870 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 840 0 1 {name=l37 sig_type=std_logic lab=xcb}
C {lab_pin.sym} -20 870 0 0 {name=l38 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 20 900 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 870 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches M3} 130 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 870 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 840 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 870 0 0 {name=l42 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 440 900 0 1 {name=l43 sig_type=std_logic lab=xcb}
C {lab_pin.sym} 440 870 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 870 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 840 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 870 0 0 {name=l46 sig_type=std_logic lab=xcb}
C {lab_pin.sym} 860 900 0 1 {name=l47 sig_type=std_logic lab=l1}
C {lab_pin.sym} 860 870 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {enable latch, open while xc is high} 970 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 870 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 840 0 1 {name=l49 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1240 870 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 900 0 1 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 870 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {clocked devices at the rails, so less
clock couples onto enb} 1390 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1130 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1100 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1130 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1160 0 1 {name=l55 sig_type=std_logic lab=l2}
C {lab_pin.sym} 20 1130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1130 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1100 0 1 {name=l57 sig_type=std_logic lab=l2}
C {lab_pin.sym} 400 1130 0 0 {name=l58 sig_type=std_logic lab=xc}
C {lab_pin.sym} 440 1160 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1130 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1130 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1100 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1130 0 0 {name=l62 sig_type=std_logic lab=xc}
C {lab_pin.sym} 860 1160 0 1 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 1130 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NOR of clock and latched enable} 970 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1130 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 1 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 1130 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1160 0 1 {name=l67 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 1130 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {series pair twice the NMOS} 1390 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1390 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1360 0 1 {name=l69 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 1390 0 0 {name=l70 sig_type=std_logic lab=xc}
C {lab_pin.sym} 20 1420 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1390 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1390 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1360 0 1 {name=l73 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 1390 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 1420 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1390 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1390 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1360 0 1 {name=l77 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 1390 0 0 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 1420 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1390 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {drives the first divider stage} 970 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1390 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1360 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1390 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 1420 0 1 {name=l83 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1280 1390 0 1 {name=l84 sig_type=std_logic lab=VDD}
