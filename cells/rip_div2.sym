v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 20 80 20 {}
L 4 -80 -80 -80 20 {}
L 4 80 -80 80 20 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CK dir=in}
T {CK} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLR dir=in}
T {CLR} -75 -46 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
T {OUT} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=MON dir=out}
T {MON} 75 -46 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {VSS} -75 -6 0 0 0.2 0.2 {}
T {@symname} -60 25 0 0 0.25 0.25 {}
T {@name} -60 -105 0 0 0.25 0.25 {}
