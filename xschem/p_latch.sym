v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 140 -20 140 240 0 240 0 -20 {}
T {@symname} 30 -40 0 0 0.3 0.3 {}
T {@name} 30 245 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=P_IN3 dir=in}
L 4 -20 0 0 0 {}
T {P_IN3} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=P_IN2 dir=in}
L 4 -20 20 0 20 {}
T {P_IN2} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=P_IN1 dir=in}
L 4 -20 40 0 40 {}
T {P_IN1} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=P_IN0 dir=in}
L 4 -20 60 0 60 {}
T {P_IN0} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=LD dir=in}
L 4 -20 100 0 100 {}
T {LD} 5 94 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=P3 dir=out}
L 4 140 0 160 0 {}
T {P3} 135 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=P2 dir=out}
L 4 140 20 160 20 {}
T {P2} 135 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=P1 dir=out}
L 4 140 40 160 40 {}
T {P1} 135 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=P0 dir=out}
L 4 140 60 160 60 {}
T {P0} 135 54 0 1 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=PB1 dir=out}
L 4 140 100 160 100 {}
T {PB1} 135 94 0 1 0.2 0.2 {}
B 5 157.5 117.5 162.5 122.5 {name=PB0 dir=out}
L 4 140 120 160 120 {}
T {PB0} 135 114 0 1 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=VDD dir=inout}
L 4 -20 200 0 200 {}
T {VDD} 5 194 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VSS dir=inout}
L 4 -20 220 0 220 {}
T {VSS} 5 214 0 0 0.2 0.2 {}
