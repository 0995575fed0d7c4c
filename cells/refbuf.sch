v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
refbuf.sch    Reference input buffer
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
C {ipin.sym} -340 -200 0 0 {name=p1 lab=REFIN}
C {opin.sym} -340 -170 0 0 {name=p2 lab=REF}
C {iopin.sym} -340 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -340 -110 0 0 {name=p4 lab=VSS}
T {Input stage} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REFIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {small input load on the 100 ohm source} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=refb}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=REFIN}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PMOS twice the NMOS, switches near VDD/2} 70 160 0 0 0.2 0.2 {}
T {Driver} 320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=refb}
C {lab_pin.sym} 380 30 0 1 {name=l11 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {about 40 ps edges into 30 fF} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 180 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l13 sig_type=std_logic lab=REF}
C {lab_pin.sym} 340 180 0 0 {name=l14 sig_type=std_logic lab=refb}
C {lab_pin.sym} 380 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same ratio as the input stage} 430 160 0 0 0.2 0.2 {}
T {Wire} 680 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=refb}
C {lab_pin.sym} 720 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {between the stages} 760 -10 0 0 0.2 0.2 {}
