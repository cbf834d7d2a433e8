v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ef: emitter followers on VCC from one ring stage to the divider's MOS CML input.
The followers' emitters sit ~0.85 V under the ring's 1.33 V node, below what an NMOS
CML input needs at ss_cold, so the swing crosses a series cap_cmim and is re-biased at
VCM (~0.9 V, from the bias block) through a resistor on each output.
Load: the first CML cell's clock gates, CG ~120 fF a side (cell 1 is two div23_cml in
parallel, each ~60 fF) plus ~10 fF of route. The series cap is ~5 x CG, so the divider's
gates get CC / (CC + CG) ~ 0.82 of the emitter's swing. The tail sinks the load's peak
current with 2 x margin at 4.7 GHz: CC CG / (CC + CG) ~ 110 fF x 2 pi 4.7 GHz x 0.16 V
~ 0.5 mA, so 1.0 mA.
IT is the unit-mirror gate bias of the ring (IT_RING). VDD is the divider's supply,
carried for the level's wiring; no device here uses it.} 0 -420 0 0 0.25 0.25 {}
T {P side: follower, tail, series cap, re-bias} 100 -100 0 0 0.3 0.3 {}
T {N side (mirror image)} 760 -100 0 0 0.3 0.3 {}
C {iopin.sym} 560 -160 0 0 {name=p1 lab=VCC}
C {iopin.sym} 560 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} 560 -80 0 0 {name=p3 lab=VDD}
C {ipin.sym} 560 -40 0 0 {name=p4 lab=VCM}
C {ipin.sym} 100 0 0 0 {name=p5 lab=INP}
C {ipin.sym} 1100 0 2 0 {name=p6 lab=INN}
C {opin.sym} 460 160 0 0 {name=p7 lab=OUTP}
C {opin.sym} 740 160 2 0 {name=p8 lab=OUTN}
C {ipin.sym} 600 240 0 0 {name=p9 lab=IT}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
T {Q1, Q2: 1.0 mA: 1/gm = 26 Ohm, a pole} 20 -70 0 0 0.2 0.2 {}
T {far above 4.7 GHz with ~130 fF} 20 -54 0 0 0.2 0.2 {}
N 100 0 180 0 {lab=INP}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=VSS}
N 220 30 220 60 {lab=EP}
N 220 60 220 90 {lab=EP}
N 220 60 300 60 {lab=EP}
C {lab_pin.sym} 220 60 0 0 {name=l3 lab=EP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=10}
T {M1, M2: 10 x the 100 uA unit mirror:} 20 270 0 0 0.2 0.2 {}
T {sinks the load's peak current with 2 x margin} 20 286 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 90 0 0 {name=C1
model=cap_cmim
spiceprefix=X
w=20u
l=20u
m=1}
T {C1, C2: ~600 fF = ~5 x cell 1's} 320 0 0 0 0.2 0.2 {}
T {clock gates a side} 320 16 0 0 0.2 0.2 {}
N 300 120 300 160 {lab=OUTP}
N 300 160 380 160 {lab=OUTP}
N 380 160 460 160 {lab=OUTP}
C {sg13g2_pr/rppd.sym} 380 130 0 0 {name=R1
model=rppd
spiceprefix=X
w=0.5u
l=9.6u
m=1
b=0
body=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l6 lab=VCM}
T {R1, R2: ~5 kOhm: high-pass at ~50 MHz with 600 fF} 300 190 0 0 0.2 0.2 {}
T {(330 Ohm at 4.7 GHz: no load), settles in ~10 ns} 300 206 0 0 0.2 0.2 {}
N 180 120 160 120 {lab=IT}
N 160 120 160 240 {lab=IT}
N 160 240 600 240 {lab=IT}
N 600 240 1040 240 {lab=IT}
N 1040 240 1040 120 {lab=IT}
N 1040 120 1020 120 {lab=IT}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 1020 0 1100 0 {lab=INN}
C {lab_pin.sym} 980 -30 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=VSS}
N 980 30 980 60 {lab=EN}
N 980 60 980 90 {lab=EN}
N 980 60 900 60 {lab=EN}
C {lab_pin.sym} 980 60 0 1 {name=l9 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 1 {name=M2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=10}
C {lab_pin.sym} 980 120 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 90 0 0 {name=C2
model=cap_cmim
spiceprefix=X
w=20u
l=20u
m=1}
N 900 120 900 160 {lab=OUTN}
N 900 160 820 160 {lab=OUTN}
N 820 160 740 160 {lab=OUTN}
C {sg13g2_pr/rppd.sym} 820 130 0 0 {name=R2
model=rppd
spiceprefix=X
w=0.5u
l=9.6u
m=1
b=0
body=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VCM}
