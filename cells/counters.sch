v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
counters.sch    TSPC program and swallow counters with restart
------------------------------------------------------------} -360 -420 0 0 0.3 0.3 {}
T {The count u runs from 1 to P and restarts at 1. MC is registered from u <= S, so it is high
for S counts and N = 4P + S. DIV is the complement of u2 and rises as u returns to 1.} -360 -330 0 0 0.25 0.25 {}
T {RESTART holds u at 1. The falling-edge sample of go (run) releases the count, and the
rising-edge sample (early) marks a start that came half an F4 period late. The first MC
pulse after a hold is dropped, and two more after an early start, so the first DIV edge
lands within two oscillator periods of REF. The landing is set for P = 7 and S = 3 to 5.} -360 -260 0 0 0.25 0.25 {}
C {ipin.sym} -340 -90 0 0 {name=p1 lab=F4}
C {ipin.sym} -340 -60 0 0 {name=p2 lab=REF}
C {ipin.sym} -340 -30 0 0 {name=p3 lab=RESTART}
C {ipin.sym} -340 0 0 0 {name=p4 lab=P2}
C {ipin.sym} -340 30 0 0 {name=p5 lab=P1}
C {ipin.sym} -340 60 0 0 {name=p6 lab=P0}
C {ipin.sym} -340 90 0 0 {name=p7 lab=S2}
C {ipin.sym} -340 120 0 0 {name=p8 lab=S1}
C {ipin.sym} -340 150 0 0 {name=p9 lab=S0}
C {opin.sym} -340 180 0 0 {name=p10 lab=MC}
C {opin.sym} -340 210 0 0 {name=p11 lab=DIV}
C {opin.sym} -340 240 0 0 {name=p12 lab=DIVB}
C {opin.sym} -340 270 0 0 {name=p13 lab=PW}
C {iopin.sym} -340 300 0 0 {name=p14 lab=VDD}
C {iopin.sym} -340 330 0 0 {name=p15 lab=VSS}
T {Restart} -40 -120 0 0 0.3 0.3 {}
C {cnt_dff.sym} 0 0 0 0 {name=xgo}
C {lab_pin.sym} -80 -50 0 0 {name=l1 sig_type=std_logic lab=RESTART}
C {lab_pin.sym} -80 -30 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 80 -50 0 1 {name=l3 sig_type=std_logic lab=go}
C {lab_pin.sym} -80 -10 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 10 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {go rises at the first REF edge with RESTART low} -60 50 0 0 0.2 0.2 {}
C {cnt_dffn.sym} 0 180 0 0 {name=xrun}
C {lab_pin.sym} -80 130 0 0 {name=l6 sig_type=std_logic lab=go}
C {lab_pin.sym} -80 150 0 0 {name=l7 sig_type=std_logic lab=F4}
C {lab_pin.sym} 80 130 0 1 {name=l8 sig_type=std_logic lab=nrun}
C {lab_pin.sym} -80 170 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 190 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {go sampled on the falling F4 edge} -60 230 0 0 0.2 0.2 {}
T {Early flag} 320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Ma1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l11 sig_type=std_logic lab=da}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=go}
C {lab_pin.sym} 380 30 0 1 {name=l13 sig_type=std_logic lab=ka1}
C {lab_pin.sym} 380 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {three in series at most} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 180 0 0 {name=Ma2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l15 sig_type=std_logic lab=ka1}
C {lab_pin.sym} 340 180 0 0 {name=l16 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 380 210 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 180 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {same as Ma1} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=Ma3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l19 sig_type=std_logic lab=ka1}
C {lab_pin.sym} 340 360 0 0 {name=l20 sig_type=std_logic lab=early}
C {lab_pin.sym} 380 390 0 1 {name=l21 sig_type=std_logic lab=ka2}
C {lab_pin.sym} 380 360 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {same as Ma1} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=Ma4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l23 sig_type=std_logic lab=ka2}
C {lab_pin.sym} 340 540 0 0 {name=l24 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 380 570 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 540 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {same as Ma1} 430 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=Ma5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 720 0 0 {name=l28 sig_type=std_logic lab=go}
C {lab_pin.sym} 380 750 0 1 {name=l29 sig_type=std_logic lab=ja1}
C {lab_pin.sym} 380 720 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {two in series plus the clock} 430 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=Ma6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 900 0 0 {name=l32 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 380 930 0 1 {name=l33 sig_type=std_logic lab=ja2}
C {lab_pin.sym} 380 900 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {three in series plus the clock} 430 880 0 0 0.2 0.2 {}
T {Early flag} 680 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Ma7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one level of a two-high stack under the clock} 790 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l35 sig_type=std_logic lab=ja2}
C {lab_pin.sym} 700 0 0 0 {name=l36 sig_type=std_logic lab=early}
C {lab_pin.sym} 740 30 0 1 {name=l37 sig_type=std_logic lab=ja1}
C {lab_pin.sym} 740 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=Ma8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {in parallel with Ma7} 790 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 150 0 1 {name=l39 sig_type=std_logic lab=ja2}
C {lab_pin.sym} 700 180 0 0 {name=l40 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 740 210 0 1 {name=l41 sig_type=std_logic lab=ja1}
C {lab_pin.sym} 740 180 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=Ma9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l43 sig_type=std_logic lab=ja1}
C {lab_pin.sym} 700 360 0 0 {name=l44 sig_type=std_logic lab=F4}
C {lab_pin.sym} 740 390 0 1 {name=l45 sig_type=std_logic lab=da}
C {lab_pin.sym} 740 360 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {clock, wide as the stack above} 790 340 0 0 0.2 0.2 {}
C {cnt_back.sym} 720 540 0 0 {name=xbacka}
C {lab_pin.sym} 640 490 0 0 {name=l47 sig_type=std_logic lab=da}
C {lab_pin.sym} 640 510 0 0 {name=l48 sig_type=std_logic lab=F4}
C {lab_pin.sym} 800 490 0 1 {name=l49 sig_type=std_logic lab=nearly}
C {lab_pin.sym} 640 530 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 720 0 0 {name=l53 sig_type=std_logic lab=nearly}
C {lab_pin.sym} 740 750 0 1 {name=l54 sig_type=std_logic lab=early}
C {lab_pin.sym} 740 720 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS} 790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l56 sig_type=std_logic lab=early}
C {lab_pin.sym} 700 900 0 0 {name=l57 sig_type=std_logic lab=nearly}
C {lab_pin.sym} 740 930 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 900 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {near minimum, light load} 790 880 0 0 0.2 0.2 {}
T {Count bit 0} 1040 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mb1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l60 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1060 0 0 0 {name=l61 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1100 30 0 1 {name=l62 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 1100 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {two in series} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 180 0 0 {name=Mb2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l64 sig_type=std_logic lab=kb1}
C {lab_pin.sym} 1060 180 0 0 {name=l65 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1100 210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 180 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {same as Mb1} 1150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 360 0 0 {name=Mb3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 360 0 0 {name=l69 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1100 390 0 1 {name=l70 sig_type=std_logic lab=jb1}
C {lab_pin.sym} 1100 360 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {parallel pair plus the clock} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 540 0 0 {name=Mb4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 540 0 0 {name=l73 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1100 570 0 1 {name=l74 sig_type=std_logic lab=jb1}
C {lab_pin.sym} 1100 540 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {same as Mb3} 1150 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=Mb5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l76 sig_type=std_logic lab=jb1}
C {lab_pin.sym} 1060 720 0 0 {name=l77 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1100 750 0 1 {name=l78 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1100 720 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {clock} 1150 700 0 0 0.2 0.2 {}
C {cnt_back.sym} 1080 900 0 0 {name=xback0}
C {lab_pin.sym} 1000 850 0 0 {name=l80 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1000 870 0 0 {name=l81 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1160 850 0 1 {name=l82 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1000 890 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 910 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Count bit 1} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mc1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l85 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 0 0 0 {name=l86 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1460 30 0 1 {name=l87 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 1460 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as bit 0} 1510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 0 {name=Mc2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l89 sig_type=std_logic lab=kc1}
C {lab_pin.sym} 1420 180 0 0 {name=l90 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1460 210 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 180 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {same as Mc1} 1510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=Mc3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 360 0 0 {name=l94 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1460 390 0 1 {name=l95 sig_type=std_logic lab=jc1}
C {lab_pin.sym} 1460 360 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {same as Mc1} 1510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 540 0 0 {name=Mc4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 540 0 0 {name=l98 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1460 570 0 1 {name=l99 sig_type=std_logic lab=jc1}
C {lab_pin.sym} 1460 540 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {same as Mc1} 1510 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=Mc5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l101 sig_type=std_logic lab=jc1}
C {lab_pin.sym} 1420 720 0 0 {name=l102 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1460 750 0 1 {name=l103 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1460 720 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {same as Mc1} 1510 700 0 0 0.2 0.2 {}
C {cnt_back.sym} 1440 900 0 0 {name=xback1}
C {lab_pin.sym} 1360 850 0 0 {name=l105 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1360 870 0 0 {name=l106 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1520 850 0 1 {name=l107 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 1360 890 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 910 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {Count bit 2} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Md1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l110 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1780 0 0 0 {name=l111 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1820 30 0 1 {name=l112 sig_type=std_logic lab=kd1}
C {lab_pin.sym} 1820 0 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {as bit 0} 1870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=Md2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l114 sig_type=std_logic lab=kd1}
C {lab_pin.sym} 1780 180 0 0 {name=l115 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 210 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 180 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {same as Md1} 1870 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=Md3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 360 0 0 {name=l119 sig_type=std_logic lab=advance}
C {lab_pin.sym} 1820 390 0 1 {name=l120 sig_type=std_logic lab=jd1}
C {lab_pin.sym} 1820 360 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {same as Md1} 1870 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=Md4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l123 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 570 0 1 {name=l124 sig_type=std_logic lab=jd1}
C {lab_pin.sym} 1820 540 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {same as Md1} 1870 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=Md5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l126 sig_type=std_logic lab=jd1}
C {lab_pin.sym} 1780 720 0 0 {name=l127 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1820 750 0 1 {name=l128 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 720 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {same as Md1} 1870 700 0 0 0.2 0.2 {}
C {cnt_back.sym} 1800 900 0 0 {name=xback2}
C {lab_pin.sym} 1720 850 0 0 {name=l130 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 870 0 0 {name=l131 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1880 850 0 1 {name=l132 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 1720 890 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 910 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {Increment} 2120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l136 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2180 30 0 1 {name=l137 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 2180 0 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS} 2230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 180 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 1 {name=l139 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 2140 180 0 0 {name=l140 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2180 210 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 180 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {near minimum, light load} 2230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 330 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 360 0 0 {name=l144 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2180 390 0 1 {name=l145 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2180 360 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS} 2230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 540 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 510 0 1 {name=l147 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2140 540 0 0 {name=l148 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2180 570 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 540 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {near minimum, light load} 2230 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 720 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l151 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2140 720 0 0 {name=l152 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2180 750 0 1 {name=l153 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2180 720 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {t1 = u1 xor u0} 2230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 900 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 870 0 1 {name=l155 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2140 900 0 0 {name=l156 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 2180 930 0 1 {name=l157 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 2180 900 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {pass gate into one gate load} 2230 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l159 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2500 0 0 0 {name=l160 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 2540 30 0 1 {name=l161 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2540 0 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {same as M8} 2590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 180 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 1 {name=l163 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2500 180 0 0 {name=l164 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2540 210 0 1 {name=l165 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2540 180 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {pass gate into one gate load} 2590 160 0 0 0.2 0.2 {}
T {Increment} 2840 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 0 0 0 {name=l168 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2900 30 0 1 {name=l169 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2900 0 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {carry into bit 2, parallel PMOS} 2950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 180 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 150 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 180 0 0 {name=l172 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2900 210 0 1 {name=l173 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2900 180 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {same as M12} 2950 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 360 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 330 0 1 {name=l175 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2860 360 0 0 {name=l176 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2900 390 0 1 {name=l177 sig_type=std_logic lab=k11}
C {lab_pin.sym} 2900 360 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {two in series, light load} 2950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 540 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 510 0 1 {name=l179 sig_type=std_logic lab=k11}
C {lab_pin.sym} 2860 540 0 0 {name=l180 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2900 570 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 540 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {same as M14} 2950 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 720 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 690 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 720 0 0 {name=l184 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2900 750 0 1 {name=l185 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2900 720 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS} 2950 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 900 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 870 0 1 {name=l187 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2860 900 0 0 {name=l188 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2900 930 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 900 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {near minimum, light load} 2950 880 0 0 0.2 0.2 {}
T {Increment} 3200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 0 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l191 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 3220 0 0 0 {name=l192 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3260 30 0 1 {name=l193 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3260 0 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {t2 = u2 xor c1} 3310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 180 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 150 0 1 {name=l195 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3220 180 0 0 {name=l196 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 3260 210 0 1 {name=l197 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 3260 180 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {pass gate into one gate load} 3310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 360 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 330 0 1 {name=l199 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 3220 360 0 0 {name=l200 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 3260 390 0 1 {name=l201 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3260 360 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {same as M19} 3310 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 540 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 510 0 1 {name=l203 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3220 540 0 0 {name=l204 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3260 570 0 1 {name=l205 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 3260 540 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {pass gate into one gate load} 3310 520 0 0 0.2 0.2 {}
T {Terminal count} 3560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l208 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 3620 30 0 1 {name=l209 sig_type=std_logic lab=nl0}
C {lab_pin.sym} 3620 0 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {borrow of bit 0, parallel PMOS} 3670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 180 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 180 0 0 {name=l212 sig_type=std_logic lab=P0}
C {lab_pin.sym} 3620 210 0 1 {name=l213 sig_type=std_logic lab=nl0}
C {lab_pin.sym} 3620 180 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {same as M23} 3670 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=l215 sig_type=std_logic lab=nl0}
C {lab_pin.sym} 3580 360 0 0 {name=l216 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 3620 390 0 1 {name=l217 sig_type=std_logic lab=k22}
C {lab_pin.sym} 3620 360 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {two in series, light load} 3670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l219 sig_type=std_logic lab=k22}
C {lab_pin.sym} 3580 540 0 0 {name=l220 sig_type=std_logic lab=P0}
C {lab_pin.sym} 3620 570 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 540 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {same as M25} 3670 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 720 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 720 0 0 {name=l224 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3620 750 0 1 {name=l225 sig_type=std_logic lab=nP1}
C {lab_pin.sym} 3620 720 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {static, minimum load} 3670 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l227 sig_type=std_logic lab=nP1}
C {lab_pin.sym} 3580 900 0 0 {name=l228 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3620 930 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 900 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {static} 3670 880 0 0 0.2 0.2 {}
C {cnt_maj.sym} 3960 0 0 0 {name=x29}
C {lab_pin.sym} 3880 -40 0 0 {name=l231 sig_type=std_logic lab=u1}
C {lab_pin.sym} 3880 -20 0 0 {name=l232 sig_type=std_logic lab=nP1}
C {lab_pin.sym} 3880 0 0 0 {name=l233 sig_type=std_logic lab=nl0}
C {lab_pin.sym} 4040 -40 0 1 {name=l234 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3880 20 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 40 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {borrow of bit 1} 3900 50 0 0 0.2 0.2 {}
C {cnt_maj.sym} 3960 180 0 0 {name=x30}
C {lab_pin.sym} 3880 140 0 0 {name=l237 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 3880 160 0 0 {name=l238 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3880 180 0 0 {name=l239 sig_type=std_logic lab=l1}
C {lab_pin.sym} 4040 140 0 1 {name=l240 sig_type=std_logic lab=tc}
C {lab_pin.sym} 3880 200 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 220 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {high at u = P} 3900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 360 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 330 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 360 0 0 {name=l244 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 3980 390 0 1 {name=l245 sig_type=std_logic lab=j31}
C {lab_pin.sym} 3980 360 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {count unless held or at P, two PMOS in series} 4030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 540 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 510 0 1 {name=l247 sig_type=std_logic lab=j31}
C {lab_pin.sym} 3940 540 0 0 {name=l248 sig_type=std_logic lab=tc}
C {lab_pin.sym} 3980 570 0 1 {name=l249 sig_type=std_logic lab=advance}
C {lab_pin.sym} 3980 540 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {same as M32} 4030 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 720 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 690 0 1 {name=l251 sig_type=std_logic lab=advance}
C {lab_pin.sym} 3940 720 0 0 {name=l252 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 3980 750 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 720 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {parallel, near minimum} 4030 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 900 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 870 0 1 {name=l255 sig_type=std_logic lab=advance}
C {lab_pin.sym} 3940 900 0 0 {name=l256 sig_type=std_logic lab=tc}
C {lab_pin.sym} 3980 930 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 900 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {same as M34} 4030 880 0 0 0.2 0.2 {}
T {Swallow compare} 4280 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4300 0 0 0 {name=l260 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 4340 30 0 1 {name=l261 sig_type=std_logic lab=j36}
C {lab_pin.sym} 4340 0 0 1 {name=l262 sig_type=std_logic lab=VDD}
T {carry of bit 0, two PMOS in series} 4390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 180 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 150 0 1 {name=l263 sig_type=std_logic lab=j36}
C {lab_pin.sym} 4300 180 0 0 {name=l264 sig_type=std_logic lab=S0}
C {lab_pin.sym} 4340 210 0 1 {name=l265 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 4340 180 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {same as M37} 4390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 360 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 330 0 1 {name=l267 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 4300 360 0 0 {name=l268 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 4340 390 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 360 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {parallel, near minimum} 4390 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 540 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 510 0 1 {name=l271 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 4300 540 0 0 {name=l272 sig_type=std_logic lab=S0}
C {lab_pin.sym} 4340 570 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 540 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {same as M39} 4390 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 720 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 690 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4300 720 0 0 {name=l276 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4340 750 0 1 {name=l277 sig_type=std_logic lab=nS1}
C {lab_pin.sym} 4340 720 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {static, minimum load} 4390 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 900 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 870 0 1 {name=l279 sig_type=std_logic lab=nS1}
C {lab_pin.sym} 4300 900 0 0 {name=l280 sig_type=std_logic lab=S1}
C {lab_pin.sym} 4340 930 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 900 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {static} 4390 880 0 0 0.2 0.2 {}
C {cnt_maj.sym} 4680 0 0 0 {name=x43}
C {lab_pin.sym} 4600 -40 0 0 {name=l283 sig_type=std_logic lab=u1}
C {lab_pin.sym} 4600 -20 0 0 {name=l284 sig_type=std_logic lab=nS1}
C {lab_pin.sym} 4600 0 0 0 {name=l285 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 4760 -40 0 1 {name=l286 sig_type=std_logic lab=m1}
C {lab_pin.sym} 4600 20 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 40 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {carry of bit 1} 4620 50 0 0 0.2 0.2 {}
C {cnt_maj.sym} 4680 180 0 0 {name=x44}
C {lab_pin.sym} 4600 140 0 0 {name=l289 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 4600 160 0 0 {name=l290 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4600 180 0 0 {name=l291 sig_type=std_logic lab=m1}
C {lab_pin.sym} 4760 140 0 1 {name=l292 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 4600 200 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 220 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {low while u <= S} 4620 230 0 0 0.2 0.2 {}
T {MC} 5000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 0 0 0 {name=Me1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -30 0 1 {name=l295 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5020 0 0 0 {name=l296 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 5060 30 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 0 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {single devices} 5110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 180 0 0 {name=Me2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 150 0 1 {name=l299 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5020 180 0 0 {name=l300 sig_type=std_logic lab=early}
C {lab_pin.sym} 5060 210 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 180 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {same as Me1} 5110 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 360 0 0 {name=Me3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 330 0 1 {name=l303 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5020 360 0 0 {name=l304 sig_type=std_logic lab=npw}
C {lab_pin.sym} 5060 390 0 1 {name=l305 sig_type=std_logic lab=ke1}
C {lab_pin.sym} 5060 360 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {u = 1 with PW low is the first count, three in series} 5110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 540 0 0 {name=Me4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 510 0 1 {name=l307 sig_type=std_logic lab=ke1}
C {lab_pin.sym} 5020 540 0 0 {name=l308 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 5060 570 0 1 {name=l309 sig_type=std_logic lab=ke2}
C {lab_pin.sym} 5060 540 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {same as Me3} 5110 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 720 0 0 {name=Me5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 690 0 1 {name=l311 sig_type=std_logic lab=ke2}
C {lab_pin.sym} 5020 720 0 0 {name=l312 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 5060 750 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 720 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {same as Me3} 5110 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 900 0 0 {name=Me6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 870 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 900 0 0 {name=l316 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 5060 930 0 1 {name=l317 sig_type=std_logic lab=je1}
C {lab_pin.sym} 5060 900 0 1 {name=l318 sig_type=std_logic lab=VDD}
T {three levels plus the clock} 5110 880 0 0 0.2 0.2 {}
T {MC} 5360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=Me7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first of two levels under the clock} 5470 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 -30 0 1 {name=l319 sig_type=std_logic lab=je1}
C {lab_pin.sym} 5380 0 0 0 {name=l320 sig_type=std_logic lab=early}
C {lab_pin.sym} 5420 30 0 1 {name=l321 sig_type=std_logic lab=je2}
C {lab_pin.sym} 5420 0 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 180 0 0 {name=Me8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second level, in parallel with Me9 and Me10} 5470 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 150 0 1 {name=l323 sig_type=std_logic lab=je2}
C {lab_pin.sym} 5380 180 0 0 {name=l324 sig_type=std_logic lab=npw}
C {lab_pin.sym} 5420 210 0 1 {name=l325 sig_type=std_logic lab=je3}
C {lab_pin.sym} 5420 180 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 360 0 0 {name=Me9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as Me8} 5470 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 330 0 1 {name=l327 sig_type=std_logic lab=je2}
C {lab_pin.sym} 5380 360 0 0 {name=l328 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 5420 390 0 1 {name=l329 sig_type=std_logic lab=je3}
C {lab_pin.sym} 5420 360 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 540 0 0 {name=Me10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as Me8} 5470 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 510 0 1 {name=l331 sig_type=std_logic lab=je2}
C {lab_pin.sym} 5380 540 0 0 {name=l332 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 5420 570 0 1 {name=l333 sig_type=std_logic lab=je3}
C {lab_pin.sym} 5420 540 0 1 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 720 0 0 {name=Me11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 690 0 1 {name=l335 sig_type=std_logic lab=je3}
C {lab_pin.sym} 5380 720 0 0 {name=l336 sig_type=std_logic lab=F4}
C {lab_pin.sym} 5420 750 0 1 {name=l337 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5420 720 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {clock} 5470 700 0 0 0.2 0.2 {}
C {cnt_back.sym} 5400 900 0 0 {name=xbackm}
C {lab_pin.sym} 5320 850 0 0 {name=l339 sig_type=std_logic lab=dm}
C {lab_pin.sym} 5320 870 0 0 {name=l340 sig_type=std_logic lab=F4}
C {lab_pin.sym} 5480 850 0 1 {name=l341 sig_type=std_logic lab=MC}
C {lab_pin.sym} 5320 890 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5320 910 0 0 {name=l343 sig_type=std_logic lab=VSS}
T {held through the next rising edge} 5340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 0 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 -30 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5740 0 0 0 {name=l345 sig_type=std_logic lab=PW}
C {lab_pin.sym} 5780 30 0 1 {name=l346 sig_type=std_logic lab=npw}
C {lab_pin.sym} 5780 0 0 1 {name=l347 sig_type=std_logic lab=VDD}
T {marks the count after a hold} 5830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 180 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 150 0 1 {name=l348 sig_type=std_logic lab=npw}
C {lab_pin.sym} 5740 180 0 0 {name=l349 sig_type=std_logic lab=PW}
C {lab_pin.sym} 5780 210 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 180 0 1 {name=l351 sig_type=std_logic lab=VSS}
T {near minimum, light load} 5830 160 0 0 0.2 0.2 {}
T {PW} 6080 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 0 0 0 {name=Mf1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6140 -30 0 1 {name=l352 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6100 0 0 0 {name=l353 sig_type=std_logic lab=advance}
C {lab_pin.sym} 6140 30 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6140 0 0 1 {name=l355 sig_type=std_logic lab=VSS}
T {parallel, single devices} 6190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 180 0 0 {name=Mf2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6140 150 0 1 {name=l356 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6100 180 0 0 {name=l357 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 6140 210 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6140 180 0 1 {name=l359 sig_type=std_logic lab=VSS}
T {same as Mf1} 6190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 360 0 0 {name=Mf3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 330 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6100 360 0 0 {name=l361 sig_type=std_logic lab=advance}
C {lab_pin.sym} 6140 390 0 1 {name=l362 sig_type=std_logic lab=jf1}
C {lab_pin.sym} 6140 360 0 1 {name=l363 sig_type=std_logic lab=VDD}
T {two in series plus the clock} 6190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 540 0 0 {name=Mf4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 510 0 1 {name=l364 sig_type=std_logic lab=jf1}
C {lab_pin.sym} 6100 540 0 0 {name=l365 sig_type=std_logic lab=nrun}
C {lab_pin.sym} 6140 570 0 1 {name=l366 sig_type=std_logic lab=jf2}
C {lab_pin.sym} 6140 540 0 1 {name=l367 sig_type=std_logic lab=VDD}
T {same as Mf3} 6190 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 720 0 0 {name=Mf5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 690 0 1 {name=l368 sig_type=std_logic lab=jf2}
C {lab_pin.sym} 6100 720 0 0 {name=l369 sig_type=std_logic lab=F4}
C {lab_pin.sym} 6140 750 0 1 {name=l370 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6140 720 0 1 {name=l371 sig_type=std_logic lab=VDD}
T {clock} 6190 700 0 0 0.2 0.2 {}
C {cnt_backd.sym} 6120 900 0 0 {name=xbackp}
C {lab_pin.sym} 6040 850 0 0 {name=l372 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6040 870 0 0 {name=l373 sig_type=std_logic lab=F4}
C {lab_pin.sym} 6200 850 0 1 {name=l374 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6040 890 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6040 910 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {high for the F4 cycle after u = P} 6060 950 0 0 0.2 0.2 {}
T {DIV} 6440 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 0 0 0 {name=M47 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6460 0 0 0 {name=l378 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 6500 30 0 1 {name=l379 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 6500 0 0 1 {name=l380 sig_type=std_logic lab=VDD}
T {drives DIV, t2, the detector and 10 fF of wire with edges near 40 ps} 6550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 180 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6500 150 0 1 {name=l381 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 6460 180 0 0 {name=l382 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 6500 210 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 180 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {half the PMOS width} 6550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 360 0 0 {name=M49 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6500 330 0 1 {name=l385 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6460 360 0 0 {name=l386 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 6500 390 0 1 {name=l387 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 6500 360 0 1 {name=l388 sig_type=std_logic lab=VDD}
T {detector and 10 fF of wire, edges near 40 ps, which sets its threshold} 6550 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 540 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6500 510 0 1 {name=l389 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 6460 540 0 0 {name=l390 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 6500 570 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 540 0 1 {name=l392 sig_type=std_logic lab=VSS}
T {half the PMOS width} 6550 520 0 0 0.2 0.2 {}
T {Wire} 6800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 6840 0 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 6840 -30 0 1 {name=l393 sig_type=std_logic lab=F4}
C {lab_pin.sym} 6840 30 0 1 {name=l394 sig_type=std_logic lab=VSS}
T {F4 across seven flops} 6880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 180 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 150 0 1 {name=l395 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 6840 210 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {u2 to the output and both chains} 6880 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 360 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 330 0 1 {name=l397 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 6840 390 0 1 {name=l398 sig_type=std_logic lab=VSS}
T {to the cell edge} 6880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 540 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 510 0 1 {name=l399 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 6840 570 0 1 {name=l400 sig_type=std_logic lab=VSS}
T {to the cell edge} 6880 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 720 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 690 0 1 {name=l401 sig_type=std_logic lab=MC}
C {lab_pin.sym} 6840 750 0 1 {name=l402 sig_type=std_logic lab=VSS}
T {to the cell edge} 6880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 870 0 1 {name=l403 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6840 930 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {to the cell edge} 6880 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 1080 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6840 1050 0 1 {name=l405 sig_type=std_logic lab=go}
C {lab_pin.sym} 6840 1110 0 1 {name=l406 sig_type=std_logic lab=VSS}
T {restart flop to both samplers} 6880 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6840 1260 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 1230 0 1 {name=l407 sig_type=std_logic lab=advance}
C {lab_pin.sym} 6840 1290 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {to four flops} 6880 1250 0 0 0.2 0.2 {}
