v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: HBT CML output buffer (VCC 1.5 V) from ring stage 0 (P0/N0, DC ~1.33 V) to the
serializer input: 2 x 60 fF plus a 200 um line (~40 fF, ~20 Ohm) on each output.
4 mA x 100 Ohm = 0.4 V a side; the output pole 100 Ohm x ~130 fF sits near 12 GHz.
IT is the unit-mirror gate bias IT_BUF (100 uA a unit, sg13_lv_nmos w=2u l=0.5u).} -120 -400 0 0 0.25 0.25 {}
T {loads} 80 -250 0 0 0.3 0.3 {}
T {switching pair} 80 -20 0 0 0.3 0.3 {}
T {tail} 80 150 0 0 0.3 0.3 {}
C {iopin.sym} -60 -260 0 0 {name=p1 lab=VCC}
C {iopin.sym} -60 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} 80 40 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 40 2 0 {name=p4 lab=INN}
C {opin.sym} 80 -60 2 0 {name=p5 lab=OUTN}
C {opin.sym} 560 -60 0 0 {name=p6 lab=OUTP}
C {ipin.sym} 180 240 0 0 {name=p7 lab=IT}
C {lab_pin.sym} 220 -170 0 0 {name=l1 lab=VCC}
N 220 -170 320 -170 {lab=VCC}
N 320 -170 420 -170 {lab=VCC}
C {lab_pin.sym} 320 -170 0 0 {name=l2 lab=VCC}
C {sg13g2_pr/rppd.sym} 220 -130 0 0 {name=RL2
model=rppd
spiceprefix=X
w=4u
l=1.25u
m=1
b=0
body=VSS}
C {sg13g2_pr/rppd.sym} 420 -130 0 0 {name=RL1
model=rppd
spiceprefix=X
w=4u
l=1.25u
m=1
b=0
body=VSS}
N 220 -170 220 -160 {lab=VCC}
N 420 -170 420 -160 {lab=VCC}
T {RL1, RL2: 260 Ohm/sq x 0.31 sq + heads = 100 Ohm,} 460 -180 0 0 0.2 0.2 {}
T {4u wide for 4 mA} 460 -164 0 0 0.2 0.2 {}
N 220 -100 220 -60 {lab=OUTN}
N 220 -60 220 10 {lab=OUTN}
N 80 -60 220 -60 {lab=OUTN}
N 420 -100 420 -60 {lab=OUTP}
N 420 -60 420 10 {lab=OUTP}
N 420 -60 560 -60 {lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 200 40 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/npn13G2.sym} 440 40 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2}
T {Q1, Q2: Nx=2 keeps the 4 mA tail} 460 80 0 0 0.2 0.2 {}
T {under the fT peak current} 460 96 0 0 0.2 0.2 {}
N 80 40 180 40 {lab=INP}
N 460 40 560 40 {lab=INN}
C {lab_pin.sym} 220 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l4 lab=VSS}
N 220 70 220 110 {lab=TAIL}
N 420 70 420 110 {lab=TAIL}
N 220 110 320 110 {lab=TAIL}
N 320 110 420 110 {lab=TAIL}
N 320 110 320 210 {lab=TAIL}
C {lab_pin.sym} 320 110 0 0 {name=l5 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=40}
T {MT: 40 x the 100 uA unit mirror = 4 mA} 360 230 0 0 0.2 0.2 {}
T {(6 mW budget)} 360 246 0 0 0.2 0.2 {}
N 180 240 280 240 {lab=IT}
C {lab_pin.sym} 320 240 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 270 0 1 {name=l7 lab=VSS}
