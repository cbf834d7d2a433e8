v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 160 -20 160 180 0 180 0 -20 {}
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 185 0 0 0.2 0.2 {}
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
B 5 -22.5 57.5 -17.5 62.5 {name=VCM dir=in}
L 4 -20 60 0 60 {}
T {VCM} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VCC dir=inout}
L 4 -20 100 0 100 {}
T {VCC} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VDD dir=inout}
L 4 -20 120 0 120 {}
T {VDD} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
L 4 -20 140 0 140 {}
T {VSS} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=IT dir=in}
L 4 -20 160 0 160 {}
T {IT} 5 154 0 0 0.2 0.2 {}
