v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
coil.sch    Tank coil, 1.6 nH differential pi model
------------------------------------------------------------} -300 -320 0 0 0.3 0.3 {}
T {The kit has no inductor model, so the drawn coil is a pi model.
Series loss follows coil_q at 4 GHz.} -300 -220 0 0 0.25 0.25 {}
C {iopin.sym} -280 -140 0 0 {name=p1 lab=LP}
C {iopin.sym} -280 -110 0 0 {name=p2 lab=LN}
C {iopin.sym} -280 -80 0 0 {name=p3 lab=CT}
C {iopin.sym} -280 -50 0 0 {name=p4 lab=VSS}
C {ind.sym} 0 -120 0 0 {name=L1 value=0.8n m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=LP}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=np}
T {half winding} 30 -130 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{2*3.14159265*4e9*0.8n/coil_q\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=np}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=CT}
T {metal loss, Q = coil_q at 4 GHz} 30 -10 0 0 0.2 0.2 {}
C {ind.sym} 200 -120 0 0 {name=L2 value=0.8n m=1}
C {lab_pin.sym} 200 -150 0 0 {name=l5 lab=LN}
C {lab_pin.sym} 200 -90 0 0 {name=l6 lab=nn}
T {half winding} 230 -130 0 0 0.2 0.2 {}
C {res.sym} 200 0 0 0 {name=R2 value="\{2*3.14159265*4e9*0.8n/coil_q\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=nn}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=CT}
T {metal loss, Q = coil_q at 4 GHz} 230 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 -120 0 0 {name=C1 value=25f m=1}
C {lab_pin.sym} 400 -150 0 0 {name=l9 lab=LP}
C {lab_pin.sym} 400 -90 0 0 {name=l10 lab=VSS}
T {oxide to substrate, half the winding} 430 -130 0 0 0.2 0.2 {}
C {capa.sym} 600 -120 0 0 {name=C2 value=25f m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l11 lab=LN}
C {lab_pin.sym} 600 -90 0 0 {name=l12 lab=VSS}
T {oxide to substrate, half the winding} 630 -130 0 0 0.2 0.2 {}
