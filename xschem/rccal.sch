v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rccal: RC calibration replica. START low holds the replica's C at VSS; START high charges it
from VDD through R_rep, and TRIP rises when it passes 3/4 VDD: t = R_rep C_rep(RCODE) ln 4
plus the comparator's delay. R_rep is two copies of the filter's R1 (rsil, w = 1u, 1310.1 um:
18.0 kOhm at tt) and C_rep copies the filter's C1 bank (9 + 2 RCODE units) at 0.36 of its
size, so the trip time is R1 C1 at the same code: t(1000) = 1.386 x 18 kOhm x 10.8 pF = 270 ns.
The threshold is a ratio of VDD (four equal rppd), so t does not depend on VDD; the logic
counts REF cycles from START to TRIP (START low for 30 ns or more first). Off segments
follow VC up from VSS with their switches off (drain junctions reverse biased), as the filter's do.} -420 -520 0 0 0.25 0.25 {}
T {replica: START inverter, charge switch, R_rep} -120 -200 0 0 0.3 0.3 {}
T {C_rep bank (bottom-plate switched, as the filter's C1)} 300 520 0 0 0.3 0.3 {}
T {3/4 VDD reference} 880 -200 0 0 0.3 0.3 {}
T {comparator: NMOS pair, PMOS mirror, PMOS second stage} 1120 -200 0 0 0.3 0.3 {}
T {output} 1580 -200 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 50 0 0 {name=p3 lab=START}
C {ipin.sym} 1440 450 0 0 {name=p4 lab=EN}
C {ipin.sym} 440 450 0 0 {name=p5 lab=RCODE0}
C {ipin.sym} 540 450 0 0 {name=p6 lab=RCODE1}
C {ipin.sym} 640 450 0 0 {name=p7 lab=RCODE2}
C {ipin.sym} 740 450 0 0 {name=p8 lab=RCODE3}
C {opin.sym} 1800 150 0 0 {name=p9 lab=TRIP}
N -100 50 -20 50 {lab=START}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSI1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSI2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {START inverter: drives the switch gates only} -160 -60 0 0 0.2 0.2 {}
N -20 0 -20 50 {lab=START}
N -20 50 -20 100 {lab=START}
N 20 30 20 50 {lab=STARTB}
N 20 50 20 70 {lab=STARTB}
N 20 50 100 50 {lab=STARTB}
N 100 50 180 50 {lab=STARTB}
C {lab_pin.sym} 100 50 0 0 {name=l55 lab=STARTB}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 50 0 0 {name=MCH
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.13u
ng=4
m=1}
T {MCH: 20u so its on-resistance is 0.7% of R_rep} 260 -10 0 0 0.2 0.2 {}
T {at ss_cold (hand run)} 260 6 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 20 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 50 0 1 {name=l6 lab=VDD}
N 220 80 220 110 {lab=RT}
C {sg13g2_pr/rsil.sym} 220 140 0 0 {name=RA
model=rsil
spiceprefix=X
w=1u
l=1310.1u
m=1
b=0
body=VSS}
T {RA, RB: each the filter's R1 (9.00 kOhm at tt):} 260 100 0 0 0.2 0.2 {}
T {same type, width and length, so R_rep = 2 R1} 260 116 0 0 0.2 0.2 {}
T {at every corner, contacts included} 260 132 0 0 0.2 0.2 {}
N 220 170 220 210 {lab=RM}
C {sg13g2_pr/rsil.sym} 220 240 0 0 {name=RB
model=rsil
spiceprefix=X
w=1u
l=1310.1u
m=1
b=0
body=VSS}
N 220 270 220 300 {lab=VC}
N 220 300 300 300 {lab=VC}
N 300 300 400 300 {lab=VC}
N 400 300 500 300 {lab=VC}
N 500 300 600 300 {lab=VC}
N 600 300 700 300 {lab=VC}
N 700 300 800 300 {lab=VC}
C {lab_pin.sym} 800 300 0 1 {name=l7 lab=VC}
N 300 300 300 330 {lab=VC}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MRS
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
T {MRS: resets C_rep (1111) to 10 mV in 24 ns} 100 400 0 0 0.2 0.2 {}
T {at ss_cold; 31 nA off at ff_hot (hand runs)} 100 416 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 360 0 0 {name=l8 lab=STARTB}
C {lab_pin.sym} 300 390 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 300 360 0 1 {name=l10 lab=VSS}
N 400 300 400 330 {lab=VC}
C {sg13g2_pr/cap_cmim.sym} 400 360 0 0 {name=CF
model=cap_cmim
spiceprefix=X
w=16.85u
l=16.85u
m=8}
T {CF: 8 units, 3.43 pF: with the} 330 560 0 0 0.2 0.2 {}
T {comparator's delay and VC's parasitics} 330 576 0 0 0.2 0.2 {}
T {it makes 9 units (code 0000 = 0.36 x)} 330 592 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 390 0 1 {name=l11 lab=VSS}
N 500 300 500 330 {lab=VC}
C {sg13g2_pr/cap_cmim.sym} 500 360 0 0 {name=CB0
model=cap_cmim
spiceprefix=X
w=16.93u
l=16.93u
m=2}
N 500 390 500 420 {lab=BP0}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 450 0 0 {name=MS0
model=sg13_lv_nmos
spiceprefix=X
w=0.54u
l=0.13u
ng=1
m=1}
N 440 450 460 450 {lab=RCODE0}
C {lab_pin.sym} 500 480 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 500 450 0 1 {name=l13 lab=VSS}
N 600 300 600 330 {lab=VC}
C {sg13g2_pr/cap_cmim.sym} 600 360 0 0 {name=CB1
model=cap_cmim
spiceprefix=X
w=16.93u
l=16.93u
m=4}
N 600 390 600 420 {lab=BP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 450 0 0 {name=MS1
model=sg13_lv_nmos
spiceprefix=X
w=1.08u
l=0.13u
ng=1
m=1}
N 540 450 560 450 {lab=RCODE1}
C {lab_pin.sym} 600 480 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 600 450 0 1 {name=l15 lab=VSS}
N 700 300 700 330 {lab=VC}
C {sg13g2_pr/cap_cmim.sym} 700 360 0 0 {name=CB2
model=cap_cmim
spiceprefix=X
w=16.93u
l=16.93u
m=8}
N 700 390 700 420 {lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 450 0 0 {name=MS2
model=sg13_lv_nmos
spiceprefix=X
w=2.16u
l=0.13u
ng=1
m=1}
N 640 450 660 450 {lab=RCODE2}
C {lab_pin.sym} 700 480 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 700 450 0 1 {name=l17 lab=VSS}
N 800 300 800 330 {lab=VC}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=CB3
model=cap_cmim
spiceprefix=X
w=16.93u
l=16.93u
m=16}
N 800 390 800 420 {lab=BP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 450 0 0 {name=MS3
model=sg13_lv_nmos
spiceprefix=X
w=4.33u
l=0.13u
ng=2
m=1}
N 740 450 760 450 {lab=RCODE3}
C {lab_pin.sym} 800 480 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 800 450 0 1 {name=l19 lab=VSS}
T {CB0..CB3: 2/4/8/16 units of 0.4328 pF (0.36 x the} 330 620 0 0 0.2 0.2 {}
T {filter's 1.2 pF unit); MS0..MS3 0.36 x the filter's} 330 636 0 0 0.2 0.2 {}
T {switches, so each segment keeps the filter's Ron C} 330 652 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 75 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 105 0 0 {name=RD1
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
T {RD1..RD4: four equal rppd, 50 kOhm} 860 -140 0 0 0.2 0.2 {}
T {each: VREF = 3/4 VDD whatever the corner;} 860 -124 0 0 0.2 0.2 {}
T {6 uA while EN} 860 -108 0 0 0.2 0.2 {}
N 1000 135 1000 150 {lab=VREF}
N 1000 150 1000 165 {lab=VREF}
N 1000 150 1140 150 {lab=VREF}
C {lab_pin.sym} 1000 150 0 0 {name=l56 lab=VREF}
C {sg13g2_pr/rppd.sym} 1000 195 0 0 {name=RD2
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N 1000 225 1000 255 {lab=RD1}
C {sg13g2_pr/rppd.sym} 1000 285 0 0 {name=RD3
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N 1000 315 1000 345 {lab=RD2}
C {sg13g2_pr/rppd.sym} 1000 375 0 0 {name=RD4
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N 1000 405 1000 435 {lab=RD3}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 465 0 0 {name=MDE
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {MDE: EN off cuts the ladder;} 860 520 0 0 0.2 0.2 {}
T {~0.4 kOhm, 0.1% of its ratio} 860 536 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 465 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1000 495 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1000 465 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 1 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
T {MP1, MP2: 4u/0.5u so |Vgs| ~0.45 V and the pair keeps} 1120 -140 0 0 0.2 0.2 {}
T {0.25 V of Vds at 3/4 VDD (1u gave 0.1 V and 20 mV offset)} 1120 -124 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -30 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1320 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l27 lab=VDD}
N 1220 0 1250 0 {lab=D1}
N 1250 0 1280 0 {lab=D1}
N 1250 0 1250 60 {lab=D1}
N 1180 60 1250 60 {lab=D1}
N 1180 30 1180 60 {lab=D1}
N 1180 60 1180 120 {lab=D1}
N 1320 30 1320 60 {lab=O}
N 1320 60 1320 120 {lab=O}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 150 0 0 {name=M1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
T {M1, M2: 2u/0.5u, matched pair, VC on M2} 1120 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 150 0 0 {name=l28 lab=VC}
C {lab_pin.sym} 1180 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 150 0 1 {name=l30 lab=VSS}
N 1180 180 1180 210 {lab=TAIL}
N 1180 210 1250 210 {lab=TAIL}
N 1250 210 1320 210 {lab=TAIL}
N 1320 180 1320 210 {lab=TAIL}
N 1250 210 1250 240 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 270 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=8u
ng=1
m=1}
T {MT: gate on EN, 0.5u/8u: ~8 uA} 1120 300 0 0 0.2 0.2 {}
T {at tt, no bias needed} 1120 316 0 0 0.2 0.2 {}
C {lab_pin.sym} 1210 270 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1250 300 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1250 270 0 1 {name=l33 lab=VSS}
N 1320 60 1400 60 {lab=O}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 60 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
T {MP3: 2 x MP2, so it carries the} 1460 -60 0 0 0.2 0.2 {}
T {tail's current at balance and the} 1460 -44 0 0 0.2 0.2 {}
T {second stage flips there (within} 1460 -28 0 0 0.2 0.2 {}
T {2.5 mV at five corners, DC runs)} 1460 -12 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1440 60 0 1 {name=l35 lab=VDD}
N 1440 90 1440 150 {lab=S2}
N 1440 150 1440 180 {lab=S2}
N 1440 150 1520 150 {lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 210 0 0 {name=ML
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=8u
ng=1
m=1}
T {ML: MT's twin, the second stage's load} 1340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 210 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1440 240 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1440 210 0 1 {name=l38 lab=VSS}
N 1520 150 1520 180 {lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 210 0 0 {name=MPD
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
T {MPD: holds S2 (and TRIP) low while EN is low} 1340 356 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 210 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 1520 240 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1520 210 0 1 {name=l41 lab=VSS}
N 1440 450 1480 450 {lab=EN}
N 1480 400 1480 450 {lab=EN}
N 1480 450 1480 500 {lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MEI1
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MEI2
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
T {EN inverter (for MPD only)} 1560 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 530 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l45 lab=VSS}
N 1520 430 1520 450 {lab=ENB}
N 1520 450 1520 470 {lab=ENB}
C {lab_pin.sym} 1520 450 0 1 {name=l46 lab=ENB}
N 1520 150 1580 150 {lab=S2}
N 1580 100 1580 150 {lab=S2}
N 1580 150 1580 200 {lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MO1
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MO2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1620 70 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l50 lab=VSS}
N 1620 130 1620 150 {lab=TB}
N 1620 150 1620 170 {lab=TB}
N 1620 150 1680 150 {lab=TB}
N 1680 100 1680 150 {lab=TB}
N 1680 150 1680 200 {lab=TB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MO3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MO4
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {MO1..MO4: two inverters square S2's edge;} 1580 260 0 0 0.2 0.2 {}
T {TRIP drives one logic input} 1580 276 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 70 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1720 100 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1720 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l54 lab=VSS}
N 1720 130 1720 150 {lab=TRIP}
N 1720 150 1720 170 {lab=TRIP}
N 1720 150 1800 150 {lab=TRIP}
