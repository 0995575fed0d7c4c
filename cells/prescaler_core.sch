v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
prescaler_core.sch    Drawn prescaler core, dividers and phase selection
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {The three cells of the prescaler that share one layout. The phase
control (pscctrl) and the counters stay outside it.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -250 0 0 {name=p1 lab=LP}
C {ipin.sym} -280 -220 0 0 {name=p2 lab=LN}
C {ipin.sym} -280 -190 0 0 {name=p3 lab=VB}
C {ipin.sym} -280 -160 0 0 {name=p4 lab=IBMS}
C {ipin.sym} -280 -130 0 0 {name=p5 lab=IBPS}
C {ipin.sym} -280 -100 0 0 {name=p6 lab=C0}
C {ipin.sym} -280 -70 0 0 {name=p7 lab=C0B}
C {ipin.sym} -280 -40 0 0 {name=p8 lab=C1}
C {ipin.sym} -280 -10 0 0 {name=p9 lab=C2}
C {ipin.sym} -280 20 0 0 {name=p10 lab=RSTB}
C {opin.sym} -280 50 0 0 {name=p11 lab=I}
C {opin.sym} -280 80 0 0 {name=p12 lab=IB}
C {opin.sym} -280 110 0 0 {name=p13 lab=Q}
C {opin.sym} -280 140 0 0 {name=p14 lab=QB}
C {opin.sym} -280 170 0 0 {name=p15 lab=F4}
C {iopin.sym} -280 200 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -280 230 0 0 {name=p17 lab=VDD}
C {iopin.sym} -280 260 0 0 {name=p18 lab=VSS}
C {div2fast.sym} 0 500 0 0 {name=xfast}
C {lab_pin.sym} -100 400 0 0 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} -100 420 0 0 {name=l2 sig_type=std_logic lab=LN}
C {lab_pin.sym} -100 440 0 0 {name=l3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 100 400 0 1 {name=l4 sig_type=std_logic lab=ck}
C {lab_pin.sym} 100 420 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -100 460 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -100 480 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {input divide-by-two at the tank rate} -60 550 0 0 0.2 0.2 {}
C {div2ms.sym} 600 500 0 0 {name=xms}
C {lab_pin.sym} 500 400 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 500 420 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 500 440 0 0 {name=l10 sig_type=std_logic lab=IBMS}
C {lab_pin.sym} 700 400 0 1 {name=l11 sig_type=std_logic lab=I}
C {lab_pin.sym} 700 420 0 1 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 700 440 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 460 0 1 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 460 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {quadrature divide-by-two} 540 550 0 0 0.2 0.2 {}
C {phasesel.sym} 1200 700 0 0 {name=xsel}
C {lab_pin.sym} 1100 460 0 0 {name=l17 sig_type=std_logic lab=I}
C {lab_pin.sym} 1100 480 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1100 500 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1100 520 0 0 {name=l20 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1100 540 0 0 {name=l21 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1100 560 0 0 {name=l22 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1100 580 0 0 {name=l23 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1100 600 0 0 {name=l24 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1100 620 0 0 {name=l25 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1100 640 0 0 {name=l26 sig_type=std_logic lab=IBPS}
C {lab_pin.sym} 1300 460 0 1 {name=l27 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1100 660 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 680 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {phase selection, forms F4} 1140 750 0 0 0.2 0.2 {}
