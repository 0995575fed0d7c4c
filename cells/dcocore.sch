v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dcocore.sch    NMOS cross-coupled pair with filtered tail
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=LN}
C {iopin.sym} -280 -240 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -280 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -280 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.26u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=LP}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=LN}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VSS}
T {twice minimum length for flicker noise,
40 um to steer the whole tail at the low-band swing} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M2 l=0.26u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l5 lab=LN}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=LP}
C {lab_pin.sym} 320 -120 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -150 0 0 {name=l8 lab=VSS}
T {matches M1} 340 -200 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Tail mirror and gate filter
------------------------------------------------------------} -300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.5u w=2u ng=1 m=81 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {81 units, 4.1 mA from the 200 uA of M4. The 81st unit makes
up the 1 to 2 mV that the gate leakage drops across R1.
Gate area kept at 81 um2, since a larger one leaks more} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {mirror input, four units at 50 uA each,
long for matching} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=R1 w=0.5u l=1353u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 600 130 0 0 {name=l18 lab=ng}
T {4 MOhm, 2940 squares of rhigh, with C1 a 660 Hz corner.
Not larger, since the leakage drop grows with it} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C1 model=cap_cmim w=40.82u l=40.82u m=24 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 900 130 0 0 {name=l20 lab=VSS}
T {60 pF to VSS, the source of M3.
MIM, since a MOS capacitor leaks} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 1200 130 0 0 {name=l22 lab=VSS}
T {ng wire to the 81 gates} 1220 50 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Power-up bypass of R1
------------------------------------------------------------} -300 230 0 0 0.3 0.3 {}
T {R1 and C1 alone would take about 1 ms to start the tail. While fast is
high, M5 shorts R1 and the bias charges C1 directly. fast falls about
0.6 us after C1 has charged. A supply ramp slower than about 2 us ends
the window before the bias has settled, and the tail then follows R1 C1.} -300 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M5 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=fast}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=ng}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=VSS}
T {bypass switch, wide for a short tail
start at ss_hot, where its gate drive is 0.1 V} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M6 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l27 lab=timer}
C {lab_pin.sym} 280 500 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 320 530 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l30 lab=VSS}
T {timer sink, well under 1 uA, gated by ng
so that the timer waits for C1 to charge} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 580 500 0 0 {name=l32 lab=timer}
C {lab_pin.sym} 620 530 0 0 {name=l33 lab=timer}
C {lab_pin.sym} 620 500 0 0 {name=l34 lab=VDDA}
T {diode of the timer mirror} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 880 500 0 0 {name=l36 lab=timer}
C {lab_pin.sym} 920 530 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 920 500 0 0 {name=l38 lab=VDDA}
T {charges C2, matches M7} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 1200 530 0 0 {name=l40 lab=VSS}
T {1.0 pF to VSS, empty at power-up,
sets the window with M6, about 1 us} 1220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 760 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 20 790 0 0 {name=l43 lab=fast}
C {lab_pin.sym} 20 760 0 0 {name=l44 lab=VDDA}
T {inverter, long to limit the crossover
current while hold rises} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l45 lab=fast}
C {lab_pin.sym} 280 760 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 320 790 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 760 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 760 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l49 lab=fast}
C {lab_pin.sym} 600 790 0 0 {name=l50 lab=VSS}
T {fast wire to M5} 620 710 0 0 0.2 0.2 {}
