v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 -80 20 80 20 {}
L 4 -80 -260 -80 20 {}
L 4 80 -260 80 20 {}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=I dir=in}
T {I} -75 -246 0 0 0.2 0.2 {}
L 4 -100 -220 -80 -220 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=IB dir=in}
T {IB} -75 -226 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=Q dir=in}
T {Q} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=QB dir=in}
T {QB} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=C0 dir=in}
T {C0} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=C0B dir=in}
T {C0B} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=C1 dir=in}
T {C1} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=C2 dir=in}
T {C2} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RSTB dir=in}
T {RSTB} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
L 4 80 -240 100 -240 {}
B 5 97.5 -242.5 102.5 -237.5 {name=F4 dir=out}
T {F4} 75 -246 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
T {VDD} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
T {VSS} -75 -26 0 0 0.2 0.2 {}
T {@symname} -60 25 0 0 0.25 0.25 {}
T {@name} -60 -285 0 0 0.25 0.25 {}
