v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 140 -20 140 100 0 100 0 -20 {}
T {@symname} 30 -40 0 0 0.3 0.3 {}
T {@name} 30 105 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=INP dir=in}
L 4 -20 0 0 0 {}
T {INP} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=INN dir=in}
L 4 -20 20 0 20 {}
T {INN} 5 14 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
L 4 140 0 160 0 {}
T {OUT} 135 -6 0 1 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VDD dir=inout}
L 4 -20 60 0 60 {}
T {VDD} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
L 4 -20 80 0 80 {}
T {VSS} 5 74 0 0 0.2 0.2 {}
