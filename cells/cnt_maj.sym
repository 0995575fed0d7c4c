v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
L 4 -80 -40 -60 -40 {}
T {A} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=in}
L 4 -80 -20 -60 -20 {}
T {B} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=C dir=in}
L 4 -80 0 -60 0 {}
T {C} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Y dir=out}
L 4 80 -40 60 -40 {}
T {Y} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -85 0 0 0.2 0.2 {}
