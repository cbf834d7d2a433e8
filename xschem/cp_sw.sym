v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 160 -20 160 160 0 160 0 -20 {}
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 165 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=UP dir=in}
L 4 -20 0 0 0 {}
T {UP} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=UPB dir=in}
L 4 -20 20 0 20 {}
T {UPB} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=DN dir=in}
L 4 -20 40 0 40 {}
T {DN} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=DNB dir=in}
L 4 -20 60 0 60 {}
T {DNB} 5 54 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=VT dir=inout}
L 4 160 0 180 0 {}
T {VT} 155 -6 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=DUMP dir=inout}
L 4 160 20 180 20 {}
T {DUMP} 155 14 0 1 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=IUP dir=inout}
L 4 160 40 180 40 {}
T {IUP} 155 34 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=IDN dir=inout}
L 4 160 60 180 60 {}
T {IDN} 155 54 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VDD dir=inout}
L 4 -20 100 0 100 {}
T {VDD} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
L 4 -20 120 0 120 {}
T {VSS} 5 114 0 0 0.2 0.2 {}
