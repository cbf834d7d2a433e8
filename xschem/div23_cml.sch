v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_cml: 2/3 cell of the programmable divider, MOS CML on VDD (1.2 V). This is cell 2's scale;
spice/divider.spice places cell 1 as two of these in parallel (half the load resistance, twice the
tails: the same swing and levels, and cell 2's clock gates become half as heavy a load for cell 1).
Four latches (Vaucher's cell, the gates folded into the latches), retimed so that the modulus input
has two clock periods to arrive (notes/div-cml-p0.md):
  L1 (transparent CK high): D = not OUT or Q4 -> Q1
  L2 (transparent CK low): D = Q1 -> OUT (divided clock to the next cell)
  L3 (transparent CK high): D = not (MIN or OUTP) = MI and not OUT -> MO (modulus to the previous cell)
  L4 (transparent CK low): D = MO, tail steered by P -> Q4
/2: OUT high one CK period, low one. MO rises in the CK period in which OUT is low and MI is high;
Q4 follows half a period later and holds OUT high one CK period more (/3).
The OR of L1 and L3 is two parallel devices on one side against one device on VREF (a replica load
at a third of a tail) on the other, so every latch keeps two levels (clock, data) over the tail.
P and PB (CMOS, from p_latch's flop for this bit) steer L4's tail: P = 0 sends it into Q4P, Q4
stays 0 and the cell divides by 2 (PB from p_latch: one inverter there serves cell 1's two copies).
Tails: unit w=2u l=0.5u carries 100 uA at gate IT in saturation; a latch tail node sits at
0.12 to 0.30 V over the corners (ss_cold to ff_hot: the clock's common mode VCM, 0.81 to
0.87 V at DC from the bias cell, less a gate-source drop), in triode at the low end. Cell 1
divides right from 3.0 GHz with a clock common mode of ~0.78 to 0.90 V at ff_hot and ~0.80 to
1.0 V at ss_cold; at 0.95 V (0.75 VDD) at ff_hot its clock could not steer the latches
(notes/div-ffhot.md).
Loads: rppd w=1u l=4.8u ~1.3 kOhm: ~0.6 V single-ended swing (a 0.5 V swing did not steer the OR
latches, notes/div-cml-swing.md). Clock switches 10u, data and hold pairs 8u (gm R ~ 2).} 0 -620 0 0 0.25 0.25 {}
T {L1: Q1 = not OUT or Q4 (CK high tracks)} 200 -20 0 0 0.3 0.3 {}
T {L2: OUT = Q1 (CK low tracks)} 900 -20 0 0 0.3 0.3 {}
T {L3: MO = MI and not OUT (CK high tracks)} 1560 -20 0 0 0.3 0.3 {}
T {L4: Q4 = MO, tail steered by P (CK low tracks)} 2300 -20 0 0 0.3 0.3 {}
T {VREF: one load at two units} -40 520 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=CKP}
C {ipin.sym} -200 40 0 0 {name=p1 lab=CKN}
C {ipin.sym} -200 80 0 0 {name=p2 lab=MIP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=MIN}
C {ipin.sym} -200 160 0 0 {name=p4 lab=P}
C {ipin.sym} -200 200 0 0 {name=p5 lab=PB}
C {opin.sym} -200 240 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 280 0 0 {name=p7 lab=OUTN}
C {opin.sym} -200 320 0 0 {name=p8 lab=MOP}
C {opin.sym} -200 360 0 0 {name=p9 lab=MON}
C {ipin.sym} -200 400 0 0 {name=p10 lab=IT}
C {iopin.sym} -200 440 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 480 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=RR
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
T {RR: same load as a latch output} 120 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l0 lab=VDD}
N 100 630 100 650 {lab=VREF}
N 100 650 100 670 {lab=VREF}
C {lab_pin.sym} 100 650 0 1 {name=l1 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 700 0 0 {name=MRT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=2}
T {MRT: 0.2 mA (in saturation): VREF ~0.92 V at tt,} 120 760 0 0 0.2 0.2 {}
T {mid swing of the slowest input (OUT)} 120 776 0 0 0.2 0.2 {}
N 60 700 40 700 {lab=IT}
C {lab_pin.sym} 40 700 0 0 {name=l2 lab=IT}
C {lab_pin.sym} 100 700 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 100 730 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1P
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
C {lab_pin.sym} 300 70 0 0 {name=l5 lab=VDD}
N 300 130 300 150 {lab=Q1P}
N 300 150 300 170 {lab=Q1P}
C {lab_pin.sym} 300 150 0 0 {name=l6 lab=Q1P}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R1N
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
T {R1P, R1N: ~0.6 V swing at ~0.45 mA} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 70 0 0 {name=l7 lab=VDD}
N 600 130 600 150 {lab=Q1N}
N 600 150 600 170 {lab=Q1N}
C {lab_pin.sym} 600 150 0 0 {name=l8 lab=Q1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=M1R
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
T {M1R: false side at VREF, twice an input device} 200 530 0 0 0.2 0.2 {}
N 260 200 240 200 {lab=VREF}
C {lab_pin.sym} 240 200 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 300 200 0 1 {name=l10 lab=VSS}
N 300 230 300 250 {lab=X1}
C {lab_pin.sym} 300 250 0 0 {name=l11 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M1G
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
T {M1F, M1G: hold pair, gm R ~ 2} 200 546 0 0 0.2 0.2 {}
N 360 200 340 200 {lab=Q1N}
C {lab_pin.sym} 340 200 0 0 {name=l12 lab=Q1N}
C {lab_pin.sym} 400 170 0 1 {name=l13 lab=Q1P}
C {lab_pin.sym} 400 200 0 1 {name=l14 lab=VSS}
N 400 230 400 250 {lab=Y1}
C {lab_pin.sym} 400 250 0 1 {name=l15 lab=Y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M1F
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 460 200 440 200 {lab=Q1P}
C {lab_pin.sym} 440 200 0 0 {name=l16 lab=Q1P}
C {lab_pin.sym} 500 170 0 1 {name=l17 lab=Q1N}
C {lab_pin.sym} 500 200 0 1 {name=l18 lab=VSS}
N 500 230 500 250 {lab=Y1}
C {lab_pin.sym} 500 250 0 1 {name=l19 lab=Y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M1A
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
T {M1A: OUT = 0 gives Q1 = 1; M1B: Q4 = 1 gives Q1 = 1 (the swallow)} 200 562 0 0 0.2 0.2 {}
N 560 200 540 200 {lab=OUTN}
C {lab_pin.sym} 540 200 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 600 200 0 1 {name=l21 lab=VSS}
N 600 230 600 250 {lab=X1}
C {lab_pin.sym} 600 250 0 1 {name=l22 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M1B
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 680 200 660 200 {lab=Q4P}
C {lab_pin.sym} 660 200 0 0 {name=l23 lab=Q4P}
C {lab_pin.sym} 720 170 0 1 {name=l24 lab=Q1N}
C {lab_pin.sym} 720 200 0 1 {name=l25 lab=VSS}
N 720 230 720 250 {lab=X1}
C {lab_pin.sym} 720 250 0 1 {name=l26 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=M1C
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
T {M1C, M1H: clock switches, wide: steer at 0.15 V a side} 200 578 0 0 0.2 0.2 {}
N 260 320 240 320 {lab=CKP}
C {lab_pin.sym} 240 320 0 0 {name=l27 lab=CKP}
C {lab_pin.sym} 300 290 0 1 {name=l28 lab=X1}
C {lab_pin.sym} 300 320 0 1 {name=l29 lab=VSS}
N 300 350 300 370 {lab=T1}
N 300 370 400 370 {lab=T1}
N 400 370 500 370 {lab=T1}
N 500 350 500 370 {lab=T1}
N 400 370 400 410 {lab=T1}
C {lab_pin.sym} 400 370 0 0 {name=l30 lab=T1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=M1H
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 460 320 440 320 {lab=CKN}
C {lab_pin.sym} 440 320 0 0 {name=l31 lab=CKN}
C {lab_pin.sym} 500 290 0 1 {name=l32 lab=Y1}
C {lab_pin.sym} 500 320 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 440 0 0 {name=M1T
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=6}
T {M1T: 6 units, ~0.45 mA at a ~0.2 V tail node (triode)} 200 594 0 0 0.2 0.2 {}
N 360 440 340 440 {lab=IT}
C {lab_pin.sym} 340 440 0 0 {name=l34 lab=IT}
C {lab_pin.sym} 400 440 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 400 470 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R2P
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1000 70 0 0 {name=l40 lab=VDD}
N 1000 130 1000 150 {lab=OUTP}
N 1000 150 1000 170 {lab=OUTP}
C {lab_pin.sym} 1000 150 0 0 {name=l41 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=R2N
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
T {R2P, R2N: as R1P, R1N} 1040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 70 0 0 {name=l42 lab=VDD}
N 1300 130 1300 150 {lab=OUTN}
N 1300 150 1300 170 {lab=OUTN}
C {lab_pin.sym} 1300 150 0 0 {name=l43 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M2B
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
T {M2A, M2B: data pair; M2F, M2G: hold pair} 900 530 0 0 0.2 0.2 {}
T {M2C, M2H: clock switches (track on CK low)} 900 546 0 0 0.2 0.2 {}
T {M2T: 6 units, ~0.45 mA (triode)} 900 562 0 0 0.2 0.2 {}
N 960 200 940 200 {lab=Q1N}
C {lab_pin.sym} 940 200 0 0 {name=l44 lab=Q1N}
C {lab_pin.sym} 1000 200 0 1 {name=l45 lab=VSS}
N 1000 230 1000 250 {lab=X2}
C {lab_pin.sym} 1000 250 0 0 {name=l46 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=M2G
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1060 200 1040 200 {lab=OUTN}
C {lab_pin.sym} 1040 200 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 1100 170 0 1 {name=l48 lab=OUTP}
C {lab_pin.sym} 1100 200 0 1 {name=l49 lab=VSS}
N 1100 230 1100 250 {lab=Y2}
C {lab_pin.sym} 1100 250 0 1 {name=l50 lab=Y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=M2F
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1160 200 1140 200 {lab=OUTP}
C {lab_pin.sym} 1140 200 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 1200 170 0 1 {name=l52 lab=OUTN}
C {lab_pin.sym} 1200 200 0 1 {name=l53 lab=VSS}
N 1200 230 1200 250 {lab=Y2}
C {lab_pin.sym} 1200 250 0 1 {name=l54 lab=Y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M2A
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1260 200 1240 200 {lab=Q1P}
C {lab_pin.sym} 1240 200 0 0 {name=l55 lab=Q1P}
C {lab_pin.sym} 1300 200 0 1 {name=l56 lab=VSS}
N 1300 230 1300 250 {lab=X2}
C {lab_pin.sym} 1300 250 0 1 {name=l57 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=M2C
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 960 320 940 320 {lab=CKN}
C {lab_pin.sym} 940 320 0 0 {name=l58 lab=CKN}
C {lab_pin.sym} 1000 290 0 1 {name=l59 lab=X2}
C {lab_pin.sym} 1000 320 0 1 {name=l60 lab=VSS}
N 1000 350 1000 370 {lab=T2}
N 1000 370 1100 370 {lab=T2}
N 1100 370 1200 370 {lab=T2}
N 1200 350 1200 370 {lab=T2}
N 1100 370 1100 410 {lab=T2}
C {lab_pin.sym} 1100 370 0 0 {name=l61 lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 320 0 0 {name=M2H
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 1160 320 1140 320 {lab=CKP}
C {lab_pin.sym} 1140 320 0 0 {name=l62 lab=CKP}
C {lab_pin.sym} 1200 290 0 1 {name=l63 lab=Y2}
C {lab_pin.sym} 1200 320 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=M2T
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=6}
N 1060 440 1040 440 {lab=IT}
C {lab_pin.sym} 1040 440 0 0 {name=l65 lab=IT}
C {lab_pin.sym} 1100 440 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1100 470 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=R3P
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1700 70 0 0 {name=l70 lab=VDD}
N 1700 130 1700 150 {lab=MOP}
N 1700 150 1700 170 {lab=MOP}
C {lab_pin.sym} 1700 150 0 0 {name=l71 lab=MOP}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R3N
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
T {R3P, R3N: as R1P, R1N} 1740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 70 0 0 {name=l72 lab=VDD}
N 2000 130 2000 150 {lab=MON}
N 2000 150 2000 170 {lab=MON}
C {lab_pin.sym} 2000 150 0 0 {name=l73 lab=MON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 200 0 0 {name=M3B
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
T {M3A: false side, MI = 0 (MIN may be CMOS level); M3B: false side, OUT = 1} 1560 530 0 0 0.2 0.2 {}
T {M3R: true side at VREF, twice a false device; M3F, M3G: hold pair} 1560 546 0 0 0.2 0.2 {}
T {M3C, M3H: clock switches; M3T: 6 units (triode)} 1560 562 0 0 0.2 0.2 {}
T {C3D: ~14 fF, about M3A's gate: MIP loads the previous cell like MIN} 1560 578 0 0 0.2 0.2 {}
N 1560 200 1540 200 {lab=OUTP}
C {lab_pin.sym} 1540 200 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 1600 170 0 1 {name=l75 lab=MOP}
C {lab_pin.sym} 1600 200 0 1 {name=l76 lab=VSS}
N 1600 230 1600 250 {lab=X3}
C {lab_pin.sym} 1600 250 0 0 {name=l77 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=M3A
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1660 200 1640 200 {lab=MIN}
C {lab_pin.sym} 1640 200 0 0 {name=l78 lab=MIN}
C {lab_pin.sym} 1700 200 0 1 {name=l79 lab=VSS}
N 1700 230 1700 250 {lab=X3}
C {lab_pin.sym} 1700 250 0 1 {name=l80 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=M3G
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1760 200 1740 200 {lab=MON}
C {lab_pin.sym} 1740 200 0 0 {name=l81 lab=MON}
C {lab_pin.sym} 1800 170 0 1 {name=l82 lab=MOP}
C {lab_pin.sym} 1800 200 0 1 {name=l83 lab=VSS}
N 1800 230 1800 250 {lab=Y3}
C {lab_pin.sym} 1800 250 0 1 {name=l84 lab=Y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=M3F
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 1860 200 1840 200 {lab=MOP}
C {lab_pin.sym} 1840 200 0 0 {name=l85 lab=MOP}
C {lab_pin.sym} 1900 170 0 1 {name=l86 lab=MON}
C {lab_pin.sym} 1900 200 0 1 {name=l87 lab=VSS}
N 1900 230 1900 250 {lab=Y3}
C {lab_pin.sym} 1900 250 0 1 {name=l88 lab=Y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 200 0 0 {name=M3R
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
N 1960 200 1940 200 {lab=VREF}
C {lab_pin.sym} 1940 200 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 2000 200 0 1 {name=l90 lab=VSS}
N 2000 230 2000 250 {lab=X3}
C {lab_pin.sym} 2000 250 0 1 {name=l91 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=M3C
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 1660 320 1640 320 {lab=CKP}
C {lab_pin.sym} 1640 320 0 0 {name=l92 lab=CKP}
C {lab_pin.sym} 1700 290 0 1 {name=l93 lab=X3}
C {lab_pin.sym} 1700 320 0 1 {name=l94 lab=VSS}
N 1700 350 1700 370 {lab=T3}
N 1700 370 1800 370 {lab=T3}
N 1800 370 1900 370 {lab=T3}
N 1900 350 1900 370 {lab=T3}
N 1800 370 1800 410 {lab=T3}
C {lab_pin.sym} 1800 370 0 0 {name=l95 lab=T3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 320 0 0 {name=M3H
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 1860 320 1840 320 {lab=CKN}
C {lab_pin.sym} 1840 320 0 0 {name=l96 lab=CKN}
C {lab_pin.sym} 1900 290 0 1 {name=l97 lab=Y3}
C {lab_pin.sym} 1900 320 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 440 0 0 {name=M3T
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=6}
N 1760 440 1740 440 {lab=IT}
C {lab_pin.sym} 1740 440 0 0 {name=l99 lab=IT}
C {lab_pin.sym} 1800 440 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1800 470 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 320 0 0 {name=C3D
model=cap_cmim
spiceprefix=X
w=3u
l=3u
m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l102 lab=MIP}
C {lab_pin.sym} 2100 350 0 0 {name=l103 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R4P
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
C {lab_pin.sym} 2400 70 0 0 {name=l110 lab=VDD}
N 2400 130 2400 150 {lab=Q4P}
N 2400 150 2400 170 {lab=Q4P}
C {lab_pin.sym} 2400 150 0 0 {name=l111 lab=Q4P}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=R4N
model=rppd
spiceprefix=X
w=1u
l=4.8u
m=1
b=0
body=VSS}
T {R4P, R4N: as R1P, R1N} 2440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 70 0 0 {name=l112 lab=VDD}
N 2700 130 2700 150 {lab=Q4N}
N 2700 150 2700 170 {lab=Q4N}
C {lab_pin.sym} 2700 150 0 0 {name=l113 lab=Q4N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=M4B
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
T {M4A, M4B: data pair; M4F, M4G: hold pair; M4C, M4H: clock switches} 2300 650 0 0 0.2 0.2 {}
T {M4S: P = 1, tail to the latch, wide: ~30 mV drop} 2300 666 0 0 0.2 0.2 {}
T {M4Z: P = 0, tail into Q4P: Q4 held at 0 (divide by 2)} 2300 682 0 0 0.2 0.2 {}
T {M4T: 6 units (triode)} 2300 698 0 0 0.2 0.2 {}
N 2360 200 2340 200 {lab=MON}
C {lab_pin.sym} 2340 200 0 0 {name=l114 lab=MON}
C {lab_pin.sym} 2400 200 0 1 {name=l115 lab=VSS}
N 2400 230 2400 250 {lab=X4}
C {lab_pin.sym} 2400 250 0 0 {name=l116 lab=X4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 200 0 0 {name=M4G
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 2460 200 2440 200 {lab=Q4N}
C {lab_pin.sym} 2440 200 0 0 {name=l117 lab=Q4N}
C {lab_pin.sym} 2500 170 0 1 {name=l118 lab=Q4P}
C {lab_pin.sym} 2500 200 0 1 {name=l119 lab=VSS}
N 2500 230 2500 250 {lab=Y4}
C {lab_pin.sym} 2500 250 0 1 {name=l120 lab=Y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 200 0 0 {name=M4F
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 2560 200 2540 200 {lab=Q4P}
C {lab_pin.sym} 2540 200 0 0 {name=l121 lab=Q4P}
C {lab_pin.sym} 2600 170 0 1 {name=l122 lab=Q4N}
C {lab_pin.sym} 2600 200 0 1 {name=l123 lab=VSS}
N 2600 230 2600 250 {lab=Y4}
C {lab_pin.sym} 2600 250 0 1 {name=l124 lab=Y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 200 0 0 {name=M4A
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.13u
ng=4
m=1}
N 2660 200 2640 200 {lab=MOP}
C {lab_pin.sym} 2640 200 0 0 {name=l125 lab=MOP}
C {lab_pin.sym} 2700 200 0 1 {name=l126 lab=VSS}
N 2700 230 2700 250 {lab=X4}
C {lab_pin.sym} 2700 250 0 1 {name=l127 lab=X4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 320 0 0 {name=M4C
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 2360 320 2340 320 {lab=CKN}
C {lab_pin.sym} 2340 320 0 0 {name=l128 lab=CKN}
C {lab_pin.sym} 2400 290 0 1 {name=l129 lab=X4}
C {lab_pin.sym} 2400 320 0 1 {name=l130 lab=VSS}
N 2400 350 2400 370 {lab=T4S}
N 2400 370 2500 370 {lab=T4S}
N 2500 370 2600 370 {lab=T4S}
N 2600 350 2600 370 {lab=T4S}
N 2500 370 2500 410 {lab=T4S}
C {lab_pin.sym} 2500 370 0 0 {name=l131 lab=T4S}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 320 0 0 {name=M4H
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=5
m=1}
N 2560 320 2540 320 {lab=CKP}
C {lab_pin.sym} 2540 320 0 0 {name=l132 lab=CKP}
C {lab_pin.sym} 2600 290 0 1 {name=l133 lab=Y4}
C {lab_pin.sym} 2600 320 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 440 0 0 {name=M4S
model=sg13_lv_nmos
spiceprefix=X
w=12u
l=0.13u
ng=6
m=1}
N 2460 440 2440 440 {lab=P}
C {lab_pin.sym} 2440 440 0 0 {name=l135 lab=P}
C {lab_pin.sym} 2500 440 0 1 {name=l136 lab=VSS}
N 2500 470 2500 490 {lab=T4}
N 2500 490 2600 490 {lab=T4}
N 2600 490 2700 490 {lab=T4}
N 2700 470 2700 490 {lab=T4}
N 2600 490 2600 530 {lab=T4}
C {lab_pin.sym} 2600 490 0 0 {name=l137 lab=T4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 440 0 0 {name=M4Z
model=sg13_lv_nmos
spiceprefix=X
w=12u
l=0.13u
ng=6
m=1}
N 2660 440 2640 440 {lab=PB}
C {lab_pin.sym} 2640 440 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 2700 410 0 1 {name=l139 lab=Q4P}
C {lab_pin.sym} 2700 440 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 560 0 0 {name=M4T
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=6}
N 2560 560 2540 560 {lab=IT}
C {lab_pin.sym} 2540 560 0 0 {name=l141 lab=IT}
C {lab_pin.sym} 2600 560 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2600 590 0 1 {name=l143 lab=VSS}
