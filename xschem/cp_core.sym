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
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 265 0 0 0.2 0.2 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VMID dir=in}
L 4 -20 0 0 0 {}
T {VMID} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=RREP dir=inout}
L 4 -20 20 0 20 {}
T {RREP} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=TRIM3 dir=in}
L 4 -20 40 0 40 {}
T {TRIM3} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=TRIM2 dir=in}
L 4 -20 60 0 60 {}
T {TRIM2} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=TRIM1 dir=in}
L 4 -20 80 0 80 {}
T {TRIM1} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=TRIM0 dir=in}
L 4 -20 100 0 100 {}
T {TRIM0} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=PRESET dir=in}
L 4 -20 120 0 120 {}
T {PRESET} 5 114 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=VT dir=inout}
L 4 160 0 180 0 {}
T {VT} 155 -6 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=DUMP dir=out}
L 4 160 20 180 20 {}
T {DUMP} 155 14 0 1 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=IUP dir=out}
L 4 160 40 180 40 {}
T {IUP} 155 34 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=IDN dir=out}
L 4 160 60 180 60 {}
T {IDN} 155 54 0 1 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VDD dir=inout}
L 4 -20 220 0 220 {}
T {VDD} 5 214 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=VSS dir=inout}
L 4 -20 240 0 240 {}
T {VSS} 5 234 0 0 0.2 0.2 {}
