v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ripple3.sch    Frequency monitor front end and 3-bit ripple counter
------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {Counts rising edges of I while EN is high. Assert CLR only while EN is low.} -300 -330 0 0 0.25 0.25 {}
C {ipin.sym} -280 -250 0 0 {name=p1 lab=I}
C {ipin.sym} -280 -220 0 0 {name=p2 lab=IB}
C {ipin.sym} -280 -190 0 0 {name=p3 lab=Q}
C {ipin.sym} -280 -160 0 0 {name=p4 lab=QB}
C {ipin.sym} -280 -130 0 0 {name=p5 lab=EN}
C {ipin.sym} -280 -100 0 0 {name=p6 lab=CLR}
C {opin.sym} -280 -70 0 0 {name=p7 lab=MON2}
C {opin.sym} -280 -40 0 0 {name=p8 lab=MON1}
C {opin.sym} -280 -10 0 0 {name=p9 lab=MON0}
C {iopin.sym} -280 20 0 0 {name=p10 lab=VDD}
C {iopin.sym} -280 50 0 0 {name=p11 lab=VSS}
C {rip_front.sym} 0 200 0 0 {name=x1}
C {lab_pin.sym} -100 120 0 0 {name=l1 sig_type=std_logic lab=I}
C {lab_pin.sym} -100 140 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} -100 160 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 120 0 1 {name=l4 sig_type=std_logic lab=ck}
C {lab_pin.sym} -100 180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {input stage on I, clocks the counter} 130 170 0 0 0.2 0.2 {}
C {rip_front.sym} 700 200 0 0 {name=x2}
C {lab_pin.sym} 600 120 0 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 140 0 0 {name=l8 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 160 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 120 0 1 {name=l10 sig_type=std_logic lab=ck_dummy}
C {lab_pin.sym} 600 180 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {identical dummy, so Q sees the load of I} 830 170 0 0 0.2 0.2 {}
C {rip_div2.sym} 0 500 0 0 {name=x3}
C {lab_pin.sym} -100 440 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} -100 460 0 0 {name=l14 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 100 440 0 1 {name=l15 sig_type=std_logic lab=o0}
C {lab_pin.sym} 100 460 0 1 {name=l16 sig_type=std_logic lab=MON0}
C {lab_pin.sym} -100 480 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 500 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {bit 0} 130 470 0 0 0.2 0.2 {}
C {rip_div2.sym} 700 500 0 0 {name=x4}
C {lab_pin.sym} 600 440 0 0 {name=l19 sig_type=std_logic lab=o0}
C {lab_pin.sym} 600 460 0 0 {name=l20 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 800 440 0 1 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 800 460 0 1 {name=l22 sig_type=std_logic lab=MON1}
C {lab_pin.sym} 600 480 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bit 1} 830 470 0 0 0.2 0.2 {}
C {rip_div2.sym} 0 800 0 0 {name=x5}
C {lab_pin.sym} -100 740 0 0 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} -100 760 0 0 {name=l26 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 100 740 0 1 {name=l27 sig_type=std_logic lab=o2}
C {lab_pin.sym} 100 760 0 1 {name=l28 sig_type=std_logic lab=MON2}
C {lab_pin.sym} -100 780 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 800 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {bit 2, falls only on the wrap from 7 to 0} 130 770 0 0 0.2 0.2 {}
