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
B 5 -22.5 -2.5 -17.5 2.5 {name=EN dir=in}
L 4 -20 0 0 0 {}
T {EN} 5 -6 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=IT_RING dir=out}
L 4 160 0 180 0 {}
T {IT_RING} 155 -6 0 1 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=IT_CML dir=out}
L 4 160 20 180 20 {}
T {IT_CML} 155 14 0 1 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=IT_BUF dir=out}
L 4 160 40 180 40 {}
T {IT_BUF} 155 34 0 1 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=VMID dir=out}
L 4 160 60 180 60 {}
T {VMID} 155 54 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=VCM dir=out}
L 4 160 80 180 80 {}
T {VCM} 155 74 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VDD dir=inout}
L 4 -20 120 0 120 {}
T {VDD} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=VCC dir=inout}
L 4 -20 140 0 140 {}
T {VCC} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=VSS dir=inout}
L 4 -20 160 0 160 {}
T {VSS} 5 154 0 0 0.2 0.2 {}
