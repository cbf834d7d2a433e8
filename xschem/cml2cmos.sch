v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML (cell 2's output, ~0.6 V to ~1.2 V a side) to CMOS on VDD; OUT follows INP.
DC-coupled comparator: the NMOS pair M1, M2 on a resistor tail steers its whole current to one
side for more than ~0.2 V differential; each side's current enters a PMOS diode. INN's side
(MPB) is mirrored straight onto Z by MPZ (pulls up); INP's side (MPA) is mirrored by MPC into
the NMOS mirror MNC, MNZ (pulls Z down). Z swings rail to rail and holds its level as long as
the input does (cell 2 holds a level through a swallow), with no threshold to relax to.
Z is in phase with INN; the inverter MP3, MN3 squares its edges, so OUT follows INP.
A single mirror-load pair was not used: its low level, the tail node plus the pair's
drain-source drop, would sit within ~0.1 to 0.2 V of an inverter's threshold (estimate, not
simulated). The previous cuts: an AC-coupled inverter at its own threshold relaxed there
during a swallow and chattered at ff_hot; a Bazes pair gave no output at ss_cold
(notes/div-converter.md). Sized for ~1.2 GHz into ~20 fF (cell 3's clock and wire).} -40 -560 0 0 0.25 0.25 {}
T {input pair and tail} 160 60 0 0 0.3 0.3 {}
T {mirrors onto Z} 560 60 0 0 0.3 0.3 {}
T {output} 960 60 0 0 0.3 0.3 {}
C {ipin.sym} -100 100 0 0 {name=p0 lab=INP}
C {ipin.sym} -100 140 0 0 {name=p1 lab=INN}
C {opin.sym} -100 180 0 0 {name=p2 lab=OUT}
C {iopin.sym} -100 220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 260 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
T {MPA, MPB: diodes, wide, so their drop (~|Vt|)} 60 120 0 0 0.2 0.2 {}
T {leaves the pair headroom at ss_cold} 60 136 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l0 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l1 lab=VDD}
N 220 230 220 250 {lab=DA}
N 220 250 220 270 {lab=DA}
N 180 200 160 200 {lab=DA}
N 160 200 160 250 {lab=DA}
N 160 250 220 250 {lab=DA}
C {lab_pin.sym} 220 250 0 1 {name=l2 lab=DA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
T {M1, M2: pair, steers fully at ~0.2 V;} 60 420 0 0 0.2 0.2 {}
T {~5 fF on each of cell 2's outputs} 60 436 0 0 0.2 0.2 {}
N 180 300 140 300 {lab=INP}
C {lab_pin.sym} 140 300 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VSS}
N 220 330 220 350 {lab=T}
N 220 350 320 350 {lab=T}
N 320 350 420 350 {lab=T}
N 420 330 420 350 {lab=T}
N 320 350 320 370 {lab=T}
C {lab_pin.sym} 320 350 0 0 {name=l5 lab=T}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=RT
model=rppd
spiceprefix=X
w=1u
l=8u
m=1
b=0
body=VSS}
T {RT: tail ~2.3 kOhm, no bias port: the tail node is} 160 470 0 0 0.2 0.2 {}
T {the higher input less a Vgs (0.22 to 0.42 V over} 160 486 0 0 0.2 0.2 {}
T {the corners), ~100 to ~180 uA} 160 502 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 430 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPB
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VDD}
N 420 230 420 250 {lab=DB}
N 420 250 420 270 {lab=DB}
N 380 200 360 200 {lab=DB}
N 360 200 360 250 {lab=DB}
N 360 250 420 250 {lab=DB}
C {lab_pin.sym} 420 250 0 1 {name=l9 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
N 380 300 340 300 {lab=INN}
C {lab_pin.sym} 340 300 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 300 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPZ
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
T {MPZ: 1:1 mirror of INN's side, pulls Z up} 560 120 0 0 0.2 0.2 {}
N 580 200 540 200 {lab=DB}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=DB}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l14 lab=VDD}
N 620 230 620 250 {lab=Z}
N 620 250 620 270 {lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNZ
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {MNZ: 1:1 of MNC, pulls Z down when INP is high} 560 420 0 0 0.2 0.2 {}
N 580 300 540 300 {lab=DC}
C {lab_pin.sym} 540 300 0 0 {name=l15 lab=DC}
C {lab_pin.sym} 620 300 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPC
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
T {MPC: 1:1 mirror of INP's side into MNC} 760 120 0 0 0.2 0.2 {}
N 780 200 740 200 {lab=DA}
C {lab_pin.sym} 740 200 0 0 {name=l18 lab=DA}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=VDD}
N 820 230 820 250 {lab=DC}
N 820 250 820 270 {lab=DC}
N 780 300 760 300 {lab=DC}
N 760 300 760 250 {lab=DC}
N 760 250 820 250 {lab=DC}
C {lab_pin.sym} 820 250 0 1 {name=l21 lab=DC}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNC
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {MNC: NMOS diode} 760 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 300 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=VSS}
N 620 250 660 250 {lab=Z}
C {lab_pin.sym} 660 250 0 1 {name=l30 lab=Z}
N 900 250 900 200 {lab=Z}
N 900 200 980 200 {lab=Z}
N 900 250 900 300 {lab=Z}
N 900 300 980 300 {lab=Z}
C {lab_pin.sym} 900 250 0 0 {name=l24 lab=Z}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
w=3u
l=0.13u
ng=1
m=1}
T {MP3, MN3: output inverter, cell 3's clock gates} 960 120 0 0 0.2 0.2 {}
T {(~16 fF) and ~30 um; ~5 fF on Z} 960 136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=l26 lab=VDD}
N 1020 230 1020 250 {lab=OUT}
N 1020 250 1020 270 {lab=OUT}
N 1020 250 1100 250 {lab=OUT}
C {lab_pin.sym} 1100 250 0 1 {name=l27 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN3
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1020 330 0 1 {name=l29 lab=VSS}
