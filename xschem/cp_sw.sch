v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_sw: current-steering switches of the charge pump. IUP (drain of cp_core's PMOS cascode
source) goes to VT while UP is high, else to DUMP; IDN (drain of its NMOS cascode sink) is
drawn from VT while DN is high, else from DUMP. DUMP is held at VT by cp_core's buffer, so IUP
and IDN keep their voltage when steered and the sources never switch off (no charge sharing
from the cascode drains). Gates from pfd: the VT switch of each pair turns on one inverter
before the DUMP switch turns off (UPB before UP, DN before DNB), so the source node never
floats while it feeds VT; the one-inverter gap at the pulse's end falls on the DUMP side.
Drawn as laid out (layout/cp_sw.py): the PMOS pair in one row and the NMOS pair in the row
below, each pair's twelve fingers in the order A B B A A B B A A B B A (A the VT switch, B
the DUMP switch) sharing their source diffusion, so the twins have one centroid; a shorted
dummy finger at each end of each row keeps the outer fingers' surroundings equal to the
inner ones (LVS matches them with the layout's dummy fingers; they add their capacitance to VT).} -40 -520 0 0 0.2 0.2 {}
T {UP pair (PMOS, in the NWell, ntap guard ring = VDD)} 0 -220 0 0 0.25 0.25 {}
T {DN pair (NMOS, ptap guard ring = VSS)} 0 440 0 0 0.25 0.25 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -260 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPX1
model=sg13_lv_pmos
spiceprefix=X
w=4.5u
l=0.13u
ng=1
m=1}
T {MPX1: dummy, one finger as the pair's;
gate at VDD (off), source and drain on VT} -140 40 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPV
model=sg13_lv_pmos
spiceprefix=X
w=27u
l=0.13u
ng=6
m=1}
T {MPV: UP on, IUP to VT. 27u = 4.5x the first cut's 6u (T6):
~15 to 20 mV at 177 uA (trim top, ss) of the 0.19 V
headroom at VT 0.95 V on 1.14 V; l = 0.13u for speed;
six 4.5u fingers} 120 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPD
model=sg13_lv_pmos
spiceprefix=X
w=27u
l=0.13u
ng=6
m=1}
T {MPD: UP off, IUP to DUMP; twin of MPV,
so UP and UPB carry equal loads (~40 fF)} 440 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPX2
model=sg13_lv_pmos
spiceprefix=X
w=4.5u
l=0.13u
ng=1
m=1}
T {MPX2: dummy, as MPX1} 680 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNX1
model=sg13_lv_nmos
spiceprefix=X
w=2.25u
l=0.13u
ng=1
m=1}
T {MNX1: dummy, one finger as the pair's;
gate at VSS (off), source and drain on VT} -140 340 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNV
model=sg13_lv_nmos
spiceprefix=X
w=13.5u
l=0.13u
ng=6
m=1}
T {MNV: DN on, VT to IDN. 13.5u: NMOS twice as strong
per width as the PMOS, the same drop; six 2.25u
fingers so the pair has the PMOS pair's order and pitch} 120 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 300 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MND
model=sg13_lv_nmos
spiceprefix=X
w=13.5u
l=0.13u
ng=6
m=1}
T {MND: DN off, DUMP to IDN; twin of MNV,
so DN and DNB carry equal loads (~20 fF)} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 300 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNX2
model=sg13_lv_nmos
spiceprefix=X
w=2.25u
l=0.13u
ng=1
m=1}
T {MNX2: dummy, as MNX1} 680 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l12 lab=VSS}
C {iopin.sym} 120 -80 0 1 {name=p3 lab=IUP}
N 220 -30 220 -80 {lab=IUP}
N 220 -80 420 -80 {lab=IUP}
N 420 -80 420 -30 {lab=IUP}
N 120 -80 220 -80 {lab=IUP}
C {iopin.sym} 120 150 0 1 {name=p4 lab=VT}
N 220 30 220 150 {lab=VT}
N 220 150 220 270 {lab=VT}
N 120 150 220 150 {lab=VT}
N 60 150 120 150 {lab=VT}
N 20 -30 60 -30 {lab=VT}
N 20 30 60 30 {lab=VT}
N 60 -30 60 30 {lab=VT}
N 60 30 60 150 {lab=VT}
N 60 150 60 270 {lab=VT}
N 20 270 60 270 {lab=VT}
N 20 330 60 330 {lab=VT}
N 60 270 60 330 {lab=VT}
N 60 -150 60 -30 {lab=VT}
N 60 -150 660 -150 {lab=VT}
N 660 -150 660 -30 {lab=VT}
N 620 -30 660 -30 {lab=VT}
N 620 30 660 30 {lab=VT}
N 660 -30 660 30 {lab=VT}
N 660 30 660 270 {lab=VT}
N 620 270 660 270 {lab=VT}
N 620 330 660 330 {lab=VT}
N 660 270 660 330 {lab=VT}
C {iopin.sym} 500 150 0 0 {name=p5 lab=DUMP}
N 420 30 420 150 {lab=DUMP}
N 420 150 420 270 {lab=DUMP}
N 420 150 500 150 {lab=DUMP}
C {ipin.sym} 120 0 0 0 {name=p6 lab=UPB}
N 120 0 180 0 {lab=UPB}
C {ipin.sym} 320 0 0 0 {name=p7 lab=UP}
N 320 0 380 0 {lab=UP}
C {ipin.sym} 120 300 0 0 {name=p8 lab=DN}
N 120 300 180 300 {lab=DN}
C {ipin.sym} 320 300 0 0 {name=p9 lab=DNB}
N 320 300 380 300 {lab=DNB}
C {iopin.sym} 120 380 0 1 {name=p10 lab=IDN}
N 220 330 220 380 {lab=IDN}
N 220 380 420 380 {lab=IDN}
N 420 380 420 330 {lab=IDN}
N 120 380 220 380 {lab=IDN}
