v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 160 -20 160 260 0 260 0 -20 {}
T {@symname} 30 -40 0 0 0.3 0.3 {}
T {@name} 30 265 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=CKP dir=in}
L 4 -20 0 0 0 {}
T {CKP} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=CKN dir=in}
L 4 -20 20 0 20 {}
T {CKN} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=MIP dir=in}
L 4 -20 60 0 60 {}
T {MIP} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=MIN dir=in}
L 4 -20 80 0 80 {}
T {MIN} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=P dir=in}
L 4 -20 120 0 120 {}
T {P} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=PB dir=in}
L 4 -20 140 0 140 {}
T {PB} 5 134 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=OUTP dir=out}
L 4 160 0 180 0 {}
T {OUTP} 155 -6 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=OUTN dir=out}
L 4 160 20 180 20 {}
T {OUTN} 155 14 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=MOP dir=out}
L 4 160 60 180 60 {}
T {MOP} 155 54 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=MON dir=out}
L 4 160 80 180 80 {}
T {MON} 155 74 0 1 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=IT dir=in}
L 4 -20 180 0 180 {}
T {IT} 5 174 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VDD dir=inout}
L 4 -20 220 0 220 {}
T {VDD} 5 214 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=VSS dir=inout}
L 4 -20 240 0 240 {}
T {VSS} 5 234 0 0 0.2 0.2 {}
