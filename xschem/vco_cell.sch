v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_cell: one differential stage of the four-stage npn13G2 ring (VCC 1.5 V).
OUTP follows INP (non-inverting); the ring level crosses one pair of wires.
Stage delay ~ 0.64 ps per fF of node capacitance at 3 mA (bench run, tt), so the
node carries ~400 fF at the top band and ~720 fF at the bottom band.
Fine tuning: sg13_lv_nmos rfmode=1 varactors, source and drain on VT, each gate AC-coupled
to the node through a cap_cmim and biased from an rhigh string on VCC, in three segments
whose gate levels put their C-V steps high, mid and low in VT 0.35 to 0.85 V so that the
sum is flat. No gate sits on the 1.5 V node: the highest gate bias is 0.76 VCC (1.14 V at
1.5 V, 1.2 V at 1.575 V), so a gate sees at most that plus the node's 0.18 V peak against a
channel at VT = 0 (power-down, a stopped reference).
Band bank: binary cap_cmim to sg13_lv switches, B = 1 (1.2 V) switches the cap in.} 0 -560 0 0 0.25 0.25 {}
T {switching pair, loads, tail} 80 -260 0 0 0.3 0.3 {}
T {varactor segments A, B, C (P side above, N side below)} 860 -300 0 0 0.3 0.3 {}
T {segment bias string} 1480 -260 0 0 0.3 0.3 {}
T {band bank (P side above, N side below)} 1700 -300 0 0 0.3 0.3 {}
T {fixed C} 2560 -260 0 0 0.3 0.3 {}
C {iopin.sym} -60 -260 0 0 {name=p1 lab=VCC}
C {iopin.sym} -60 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} 80 40 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 40 2 0 {name=p4 lab=INN}
C {opin.sym} 80 -60 2 0 {name=p5 lab=OUTN}
C {opin.sym} 560 -60 0 0 {name=p6 lab=OUTP}
C {ipin.sym} 180 240 0 0 {name=p7 lab=IT}
C {ipin.sym} 1060 280 0 0 {name=p8 lab=VT}
C {ipin.sym} 1760 240 0 0 {name=p9 lab=B0}
C {ipin.sym} 1960 240 0 0 {name=p10 lab=B1}
C {ipin.sym} 2160 240 0 0 {name=p11 lab=B2}
C {ipin.sym} 2360 240 0 0 {name=p12 lab=B3}
C {lab_pin.sym} 220 -170 0 0 {name=l1 lab=VCC}
N 220 -170 320 -170 {lab=VCC}
N 320 -170 420 -170 {lab=VCC}
N 220 -170 220 -160 {lab=VCC}
N 420 -170 420 -160 {lab=VCC}
C {sg13g2_pr/rppd.sym} 220 -130 0 0 {name=RL2
model=rppd
spiceprefix=X
w=4u
l=1.55u
m=1
b=0
body=VSS}
C {sg13g2_pr/rppd.sym} 420 -130 0 0 {name=RL1
model=rppd
spiceprefix=X
w=4u
l=1.55u
m=1
b=0
body=VSS}
T {RL1, RL2: rppd for its low TC, 120 Ohm x 3 mA = 0.36 V swing,} 440 -240 0 0 0.2 0.2 {}
T {Vbc stays under 0.4 V forward; 260 Ohm/sq x 0.39 sq + heads} 440 -224 0 0 0.2 0.2 {}
T {= 120 Ohm, 4u wide for 3 mA} 440 -208 0 0 0.2 0.2 {}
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
T {Q1, Q2: 3 mA tail: Nx=2 keeps 3 mA} 460 80 0 0 0.2 0.2 {}
T {under the fT peak current} 460 96 0 0 0.2 0.2 {}
N 80 40 180 40 {lab=INP}
N 460 40 560 40 {lab=INN}
C {lab_pin.sym} 220 40 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l3 lab=VSS}
N 220 70 220 110 {lab=TAIL}
N 420 70 420 110 {lab=TAIL}
N 220 110 320 110 {lab=TAIL}
N 320 110 420 110 {lab=TAIL}
N 320 110 320 210 {lab=TAIL}
C {lab_pin.sym} 320 110 0 0 {name=l4 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=30}
T {MT: tail, 30 x the 100 uA unit mirror on IT = 3 mA;} 360 230 0 0 0.2 0.2 {}
T {l=0.5u (4 x min) for flicker} 360 246 0 0 0.2 0.2 {}
N 180 240 280 240 {lab=IT}
C {lab_pin.sym} 320 240 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 320 270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 860 -200 0 0 {name=l7 lab=OUTP}
N 860 -200 900 -200 {lab=OUTP}
N 900 -200 1100 -200 {lab=OUTP}
N 1100 -200 1300 -200 {lab=OUTP}
C {lab_pin.sym} 860 200 0 0 {name=l8 lab=OUTN}
N 860 200 900 200 {lab=OUTN}
N 900 200 1100 200 {lab=OUTN}
N 1100 200 1300 200 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 900 -170 0 0 {name=CA1
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 900 -140 900 -100 {lab=GAP}
N 900 -100 920 -100 {lab=GAP}
N 900 -100 900 -70 {lab=GAP}
C {lab_pin.sym} 900 -100 0 0 {name=l9 lab=GAP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 940 -100 0 0 {name=VA1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 960 -130 0 1 {name=l10 lab=VT}
C {lab_pin.sym} 960 -70 0 1 {name=l11 lab=VT}
C {lab_pin.sym} 960 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 -40 0 0 {name=RA1
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 900 -10 0 0 {name=l13 lab=VGA}
C {sg13g2_pr/cap_cmim.sym} 900 170 2 0 {name=CA2
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 900 140 900 100 {lab=GAN}
N 900 100 920 100 {lab=GAN}
N 900 100 900 70 {lab=GAN}
C {lab_pin.sym} 900 100 0 0 {name=l14 lab=GAN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 940 100 0 0 {name=VA2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 960 70 0 1 {name=l15 lab=VT}
C {lab_pin.sym} 960 130 0 1 {name=l16 lab=VT}
C {lab_pin.sym} 960 100 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 40 2 0 {name=RA2
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 900 10 0 0 {name=l18 lab=VGA}
C {sg13g2_pr/cap_cmim.sym} 1100 -170 0 0 {name=CB1
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 1100 -140 1100 -100 {lab=GBP}
N 1100 -100 1120 -100 {lab=GBP}
N 1100 -100 1100 -70 {lab=GBP}
C {lab_pin.sym} 1100 -100 0 0 {name=l19 lab=GBP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 -100 0 0 {name=VB1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 1160 -130 0 1 {name=l20 lab=VT}
C {lab_pin.sym} 1160 -70 0 1 {name=l21 lab=VT}
C {lab_pin.sym} 1160 -100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 -40 0 0 {name=RB1
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1100 -10 0 0 {name=l23 lab=VGB}
C {sg13g2_pr/cap_cmim.sym} 1100 170 2 0 {name=CB2
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 1100 140 1100 100 {lab=GBN}
N 1100 100 1120 100 {lab=GBN}
N 1100 100 1100 70 {lab=GBN}
C {lab_pin.sym} 1100 100 0 0 {name=l24 lab=GBN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 100 0 0 {name=VB2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 1160 70 0 1 {name=l25 lab=VT}
C {lab_pin.sym} 1160 130 0 1 {name=l26 lab=VT}
C {lab_pin.sym} 1160 100 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 40 2 0 {name=RB2
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1100 10 0 0 {name=l28 lab=VGB}
C {sg13g2_pr/cap_cmim.sym} 1300 -170 0 0 {name=CC1
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 1300 -140 1300 -100 {lab=GCP}
N 1300 -100 1320 -100 {lab=GCP}
N 1300 -100 1300 -70 {lab=GCP}
C {lab_pin.sym} 1300 -100 0 0 {name=l29 lab=GCP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1340 -100 0 0 {name=VC1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 1360 -130 0 1 {name=l30 lab=VT}
C {lab_pin.sym} 1360 -70 0 1 {name=l31 lab=VT}
C {lab_pin.sym} 1360 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 -40 0 0 {name=RC1
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1300 -10 0 0 {name=l33 lab=VGC}
C {sg13g2_pr/cap_cmim.sym} 1300 170 2 0 {name=CC2
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
N 1300 140 1300 100 {lab=GCN}
N 1300 100 1320 100 {lab=GCN}
N 1300 100 1300 70 {lab=GCN}
C {lab_pin.sym} 1300 100 0 0 {name=l34 lab=GCN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1340 100 0 0 {name=VC2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.26u
ng=10
m=1
rfmode=1}
C {lab_pin.sym} 1360 70 0 1 {name=l35 lab=VT}
C {lab_pin.sym} 1360 130 0 1 {name=l36 lab=VT}
C {lab_pin.sym} 1360 100 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 40 2 0 {name=RC2
model=rhigh
spiceprefix=X
w=0.5u
l=30u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1300 10 0 0 {name=l38 lab=VGC}
N 1060 280 1100 280 {lab=VT}
C {lab_pin.sym} 1100 280 0 1 {name=l39 lab=VT}
T {CA1..CC2: 153 fF, ~4 x the varactor so it passes ~80% of its C} 860 320 0 0 0.2 0.2 {}
T {RA1..RC2: ~100 kOhm: pole with 190 fF at ~8 MHz, low noise} 860 336 0 0 0.2 0.2 {}
T {VA1..VC2: 2 x min length; 10u: bands overlap at ss_cold} 860 352 0 0 0.2 0.2 {}
T {A: gate at VGA 1.14 V (<= 1.2 V), step high in the window;} 860 376 0 0 0.2 0.2 {}
T {B: gate at VGB, step mid-window; C: gate at VGC, step at the window's low end} 860 392 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 -120 0 0 {name=RS0
model=rhigh
spiceprefix=X
w=0.5u
l=10.7u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1560 -150 0 1 {name=l40 lab=VCC}
N 1560 -90 1560 -80 {lab=VGA}
N 1560 -80 1560 -70 {lab=VGA}
C {lab_pin.sym} 1560 -80 0 1 {name=l41 lab=VGA}
C {sg13g2_pr/rhigh.sym} 1560 -40 0 0 {name=RS1
model=rhigh
spiceprefix=X
w=0.5u
l=5.05u
m=1
b=0
body=VSS}
N 1560 -10 1560 0 {lab=VGB}
N 1560 0 1560 10 {lab=VGB}
C {lab_pin.sym} 1560 0 0 1 {name=l42 lab=VGB}
C {sg13g2_pr/rhigh.sym} 1560 40 0 0 {name=RS2
model=rhigh
spiceprefix=X
w=0.5u
l=5.05u
m=1
b=0
body=VSS}
N 1560 70 1560 80 {lab=VGC}
N 1560 80 1560 90 {lab=VGC}
C {lab_pin.sym} 1560 80 0 1 {name=l43 lab=VGC}
C {sg13g2_pr/rhigh.sym} 1560 120 0 0 {name=RS3
model=rhigh
spiceprefix=X
w=0.5u
l=23.7u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1560 150 0 1 {name=l44 lab=VSS}
T {rhigh divider of VCC, ~150 kOhm, ~10 uA (15 uW)} 1460 180 0 0 0.2 0.2 {}
T {RS0: VGA = 0.76 VCC = 1.14 V at tt} 1460 196 0 0 0.2 0.2 {}
T {RS1: VGB = 0.647 VCC = 0.97 V at tt} 1460 212 0 0 0.2 0.2 {}
T {RS2: VGC = 0.533 VCC = 0.80 V at tt} 1460 228 0 0 0.2 0.2 {}
T {RS3: to VSS (string 44.5u, ~150 kOhm)} 1460 244 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -200 0 0 {name=l45 lab=OUTP}
N 1700 -200 1800 -200 {lab=OUTP}
N 1800 -200 2000 -200 {lab=OUTP}
N 2000 -200 2200 -200 {lab=OUTP}
N 2200 -200 2400 -200 {lab=OUTP}
N 2400 -200 2600 -200 {lab=OUTP}
C {lab_pin.sym} 1700 40 0 0 {name=l46 lab=OUTN}
N 1700 40 1800 40 {lab=OUTN}
N 1800 40 2000 40 {lab=OUTN}
N 2000 40 2200 40 {lab=OUTN}
N 2200 40 2400 40 {lab=OUTN}
N 2400 40 2600 40 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1800 -170 0 0 {name=C0P
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=1}
N 1800 -140 1800 -120 {lab=D0P}
C {lab_pin.sym} 1800 -140 0 1 {name=l47 lab=D0P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -90 0 0 {name=S0P
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1800 -90 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1800 -60 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 70 0 0 {name=C0N
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=1}
N 1800 100 1800 120 {lab=D0N}
C {lab_pin.sym} 1800 100 0 1 {name=l50 lab=D0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=S0N
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1800 150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1800 180 0 1 {name=l52 lab=VSS}
N 1760 -90 1760 150 {lab=B0}
N 1760 150 1760 240 {lab=B0}
C {sg13g2_pr/cap_cmim.sym} 2000 -170 0 0 {name=C1P
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=2}
N 2000 -140 2000 -120 {lab=D1P}
C {lab_pin.sym} 2000 -140 0 1 {name=l53 lab=D1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -90 0 0 {name=S1P
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=2}
C {lab_pin.sym} 2000 -90 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2000 -60 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 70 0 0 {name=C1N
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=2}
N 2000 100 2000 120 {lab=D1N}
C {lab_pin.sym} 2000 100 0 1 {name=l56 lab=D1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 150 0 0 {name=S1N
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=2}
C {lab_pin.sym} 2000 150 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2000 180 0 1 {name=l58 lab=VSS}
N 1960 -90 1960 150 {lab=B1}
N 1960 150 1960 240 {lab=B1}
C {sg13g2_pr/cap_cmim.sym} 2200 -170 0 0 {name=C2P
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=4}
N 2200 -140 2200 -120 {lab=D2P}
C {lab_pin.sym} 2200 -140 0 1 {name=l59 lab=D2P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -90 0 0 {name=S2P
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=4}
C {lab_pin.sym} 2200 -90 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2200 -60 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 70 0 0 {name=C2N
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=4}
N 2200 100 2200 120 {lab=D2N}
C {lab_pin.sym} 2200 100 0 1 {name=l62 lab=D2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 150 0 0 {name=S2N
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=4}
C {lab_pin.sym} 2200 150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2200 180 0 1 {name=l64 lab=VSS}
N 2160 -90 2160 150 {lab=B2}
N 2160 150 2160 240 {lab=B2}
C {sg13g2_pr/cap_cmim.sym} 2400 -170 0 0 {name=C3P
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=8}
N 2400 -140 2400 -120 {lab=D3P}
C {lab_pin.sym} 2400 -140 0 1 {name=l65 lab=D3P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -90 0 0 {name=S3P
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=8}
C {lab_pin.sym} 2400 -90 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2400 -60 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 70 0 0 {name=C3N
model=cap_cmim
spiceprefix=X
w=3.85u
l=3.85u
m=8}
N 2400 100 2400 120 {lab=D3N}
C {lab_pin.sym} 2400 100 0 1 {name=l68 lab=D3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 150 0 0 {name=S3N
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=8}
C {lab_pin.sym} 2400 150 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2400 180 0 1 {name=l70 lab=VSS}
N 2360 -90 2360 150 {lab=B3}
N 2360 150 2360 240 {lab=B3}
T {unit cap 22 fF (3.85u x 3.85u) and unit switch 2u x 0.13u (Ron ~300 Ohm,} 1700 300 0 0 0.2 0.2 {}
T {Ron C w = 0.12 at 3 GHz); bit k uses m = 2^k of each (C0: LSB, ~3% of f at the top band)} 1700 316 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -80 0 0 {name=CF
model=cap_cmim
spiceprefix=X
w=9.72u
l=9.72u
m=1}
N 2600 -200 2600 -110 {lab=OUTP}
N 2600 -50 2600 40 {lab=OUTN}
T {CF: fixed capacitance that sets the top band, across the pair:} 2640 -120 0 0 0.2 0.2 {}
T {it counts twice for the differential swing, so half the area} 2640 -104 0 0 0.2 0.2 {}
T {of two caps to VSS: ~145 fF across = ~290 fF a node:} 2640 -88 0 0 0.2 0.2 {}
T {band 6 at 2.96 GHz near VT 0.6 V (tt)} 2640 -72 0 0 0.2 0.2 {}
