v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 -20 180 -20 180 220 0 220 0 -20 {}
T {@symname} 40 -40 0 0 0.3 0.3 {}
T {@name} 40 225 0 0 0.2 0.2 {}
T {precharged PFD} 40 -20 0 0 0.15 0.15 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=REF dir=in}
L 4 -20 0 0 0 {}
T {REF} 5 -6 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=DIV dir=in}
L 4 -20 20 0 20 {}
T {DIV} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=DLY2 dir=in}
L 4 -20 60 0 60 {}
T {DLY2} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=DLY1 dir=in}
L 4 -20 80 0 80 {}
T {DLY1} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=DLY0 dir=in}
L 4 -20 100 0 100 {}
T {DLY0} 5 94 0 0 0.2 0.2 {}
B 5 197.5 -2.5 202.5 2.5 {name=UP dir=out}
L 4 180 0 200 0 {}
T {UP} 175 -6 0 1 0.2 0.2 {}
B 5 197.5 17.5 202.5 22.5 {name=UPB dir=out}
L 4 180 20 200 20 {}
T {UPB} 175 14 0 1 0.2 0.2 {}
B 5 197.5 57.5 202.5 62.5 {name=DN dir=out}
L 4 180 60 200 60 {}
T {DN} 175 54 0 1 0.2 0.2 {}
B 5 197.5 77.5 202.5 82.5 {name=DNB dir=out}
L 4 180 80 200 80 {}
T {DNB} 175 74 0 1 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=VDD dir=inout}
L 4 -20 180 0 180 {}
T {VDD} 5 174 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=VSS dir=inout}
L 4 -20 200 0 200 {}
T {VSS} 5 194 0 0 0.2 0.2 {}
