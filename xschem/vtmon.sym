v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 140 -20 140 140 0 140 0 -20 {}
T {@symname} 30 -40 0 0 0.3 0.3 {}
T {@name} 30 145 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VT dir=in}
L 4 -20 0 0 0 {}
T {VT} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=CLK dir=in}
L 4 -20 20 0 20 {}
T {CLK} 5 14 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=HI dir=out}
L 4 140 0 160 0 {}
T {HI} 135 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=LO dir=out}
L 4 140 20 160 20 {}
T {LO} 135 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=CHI dir=out}
L 4 140 40 160 40 {}
T {CHI} 135 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=CLO dir=out}
L 4 140 60 160 60 {}
T {CLO} 135 54 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VDD dir=inout}
L 4 -20 100 0 100 {}
T {VDD} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
L 4 -20 120 0 120 {}
T {VSS} 5 114 0 0 0.2 0.2 {}
