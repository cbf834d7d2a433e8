v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 140 -20 140 160 0 160 0 -20 {}
T {@symname} 30 -40 0 0 0.3 0.3 {}
T {@name} 30 165 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=CK dir=in}
L 4 -20 0 0 0 {}
T {CK} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=MI dir=in}
L 4 -20 20 0 20 {}
T {MI} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=P dir=in}
L 4 -20 40 0 40 {}
T {P} 5 34 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
L 4 140 0 160 0 {}
T {OUT} 135 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=MO dir=out}
L 4 140 20 160 20 {}
T {MO} 135 14 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VDD dir=inout}
L 4 -20 120 0 120 {}
T {VDD} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
L 4 -20 140 0 140 {}
T {VSS} 5 134 0 0 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=MOB dir=out}
L 4 140 40 160 40 {}
T {MOB} 135 34 0 1 0.2 0.2 {}
