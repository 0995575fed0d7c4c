v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 20 80 20 {}
L 4 -80 -120 -80 20 {}
L 4 80 -120 80 20 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CK dir=in}
T {CK} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CKB dir=in}
T {CKB} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=I dir=out}
T {I} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IB dir=out}
T {IB} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=Q dir=out}
T {Q} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=QB dir=out}
T {QB} 75 -46 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDDA dir=inout}
T {VDDA} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
T {VSS} -75 -26 0 0 0.2 0.2 {}
T {@symname} -60 25 0 0 0.25 0.25 {}
T {@name} -60 -145 0 0 0.25 0.25 {}
