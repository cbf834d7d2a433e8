v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 160 -20 160 200 0 200 0 -20 {}
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 205 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VT dir=inout}
L 4 -20 0 0 0 {}
T {VT} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=RCODE3 dir=inout}
L 4 -20 20 0 20 {}
T {RCODE3} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=RCODE2 dir=inout}
L 4 -20 40 0 40 {}
T {RCODE2} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=RCODE1 dir=inout}
L 4 -20 60 0 60 {}
T {RCODE1} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=RCODE0 dir=inout}
L 4 -20 80 0 80 {}
T {RCODE0} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=RREP dir=inout}
L 4 -20 100 0 100 {}
T {RREP} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VDD dir=inout}
L 4 -20 120 0 120 {}
T {VDD} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
L 4 -20 140 0 140 {}
T {VSS} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=VTR dir=inout}
L 4 -20 160 0 160 {}
T {VTR} 5 154 0 0 0.2 0.2 {}
