v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 160 -20 160 240 0 240 0 -20 {}
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 245 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=INP dir=in}
L 4 -20 0 0 0 {}
T {INP} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=INN dir=in}
L 4 -20 20 0 20 {}
T {INN} 5 14 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=OUTP dir=out}
L 4 160 0 180 0 {}
T {OUTP} 155 -6 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=OUTN dir=out}
L 4 160 20 180 20 {}
T {OUTN} 155 14 0 1 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VT dir=in}
L 4 -20 60 0 60 {}
T {VT} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=B3 dir=in}
L 4 -20 80 0 80 {}
T {B3} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=B2 dir=in}
L 4 -20 100 0 100 {}
T {B2} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=B1 dir=in}
L 4 -20 120 0 120 {}
T {B1} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=B0 dir=in}
L 4 -20 140 0 140 {}
T {B0} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=IT dir=in}
L 4 -20 160 0 160 {}
T {IT} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=VCC dir=inout}
L 4 -20 200 0 200 {}
T {VCC} 5 194 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VSS dir=inout}
L 4 -20 220 0 220 {}
T {VSS} 5 214 0 0 0.2 0.2 {}
