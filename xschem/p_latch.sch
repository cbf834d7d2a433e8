v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p_latch: holds the ratio word for the 2/3 cells; loads P_IN on the rising edge of LD.
LD is cell 4's modulus out (MO = DIV), whose rising edge starts the end-of-cycle ripple: every
cell has sampled the previous word, and none samples the new word before the ripple reaches it,
>= 2 input periods later. A word written from DIV + 0.2 ns to the next DIV less the setup
(~60 ps) is loaded whole at the next DIV edge and sets the period after it.
One true-single-phase (TSPC) flop a bit, clocked by LD alone (no clock buffer, no complementary
clock), then a static inverter:
  stage A (p-type, open while LD = 0): X = not P_IN
  stage B (precharged while LD = 0, evaluates at LD's rise): Y = not X = P_IN
  stage C (evaluates while LD = 1, holds while LD = 0): QB = not Y = not P_IN
  output inverter: P = not QB = P_IN, static, drives the cells' P inputs and wires.
QB is dynamic while LD = 0 (~7 ns of each 10 ns period); its only load is the output inverter's
gate. Bits 1 and 0 (the CML cells) also give PB = not P from a second inverter, for the
steering pair of each CML cell's L4. 48 MOS (the previous master-slave flops with keepers and
a two-inverter clock: 68).} 60 -480 0 0 0.25 0.25 {}
T {stage A} 160 -120 0 0 0.3 0.3 {}
T {stage B} 360 -120 0 0 0.3 0.3 {}
T {stage C} 560 -120 0 0 0.3 0.3 {}
T {output} 760 -120 0 0 0.3 0.3 {}
T {complement (bits 1, 0)} 960 -120 0 0 0.3 0.3 {}
T {A1P: data pull-up, in series with the clocked A2P (2 x the NMOS); A1N: data pull-down.
B1P: precharge while LD = 0; B1N, B2N: evaluate on X, series pair 2 x minimum.
C1P: pull-up on Y low; C1N, C2N: clocked and data pull-downs.
O1P, O1N: P3, P2 drive one cell's P input and its wire (2u / 1u); P0 drives cell 1's two
copies (two 12u steering gates) and ~60 um (3u PMOS). O2P, O2N: PB = not P for the CML cells.
P and PB must overlap (both high) while they change: with both low a CML cell's L4 has no
tail, Q4P floats up to VDD and cell 1 swallows once more (ss_cold, notes/div-pb-overlap.md).
So P falls slowly (O1N1 0.5u, O1N0 0.75u) and PB's inverter has a strong PMOS (O2P1 4u,
O2P0 6u): PB rises while P is still above the steering switch's threshold; when P rises, PB
falls only once P is past PB's inverter threshold. Bits 2, 1 and 0 are bit 3 again, each in
its row.} 1160 -60 0 0 0.2 0.2 {}
C {ipin.sym} -100 0 0 0 {name=p0 lab=P_IN3}
C {ipin.sym} -100 40 0 0 {name=p1 lab=P_IN2}
C {ipin.sym} -100 80 0 0 {name=p2 lab=P_IN1}
C {ipin.sym} -100 120 0 0 {name=p3 lab=P_IN0}
C {ipin.sym} -100 160 0 0 {name=p4 lab=LD}
C {opin.sym} -100 200 0 0 {name=p5 lab=P3}
C {opin.sym} -100 240 0 0 {name=p6 lab=P2}
C {opin.sym} -100 280 0 0 {name=p7 lab=P1}
C {opin.sym} -100 320 0 0 {name=p8 lab=P0}
C {opin.sym} -100 360 0 0 {name=p9 lab=PB1}
C {opin.sym} -100 400 0 0 {name=p10 lab=PB0}
C {iopin.sym} -100 440 0 0 {name=p11 lab=VDD}
C {iopin.sym} -100 480 0 0 {name=p12 lab=VSS}
T {bit 3} 40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=A1P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 0 160 0 {lab=P_IN3}
C {lab_pin.sym} 160 0 0 0 {name=l0 lab=P_IN3}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=VDD}
N 220 30 220 50 {lab=N13}
N 220 50 220 70 {lab=N13}
C {lab_pin.sym} 220 50 0 1 {name=l3 lab=N13}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=A2P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 100 160 100 {lab=LD}
C {lab_pin.sym} 160 100 0 0 {name=l4 lab=LD}
C {lab_pin.sym} 220 100 0 1 {name=l5 lab=VDD}
N 220 130 220 150 {lab=X3}
N 220 150 220 170 {lab=X3}
C {lab_pin.sym} 220 150 0 1 {name=l6 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=A1N3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 180 200 160 200 {lab=P_IN3}
C {lab_pin.sym} 160 200 0 0 {name=l7 lab=P_IN3}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=B1P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 100 360 100 {lab=LD}
C {lab_pin.sym} 360 100 0 0 {name=l10 lab=LD}
C {lab_pin.sym} 420 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=VDD}
N 420 130 420 150 {lab=Y3}
N 420 150 420 170 {lab=Y3}
C {lab_pin.sym} 420 150 0 1 {name=l13 lab=Y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=B1N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 200 360 200 {lab=X3}
C {lab_pin.sym} 360 200 0 0 {name=l14 lab=X3}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=VSS}
N 420 230 420 250 {lab=N23}
N 420 250 420 270 {lab=N23}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=N23}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=B2N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 300 360 300 {lab=LD}
C {lab_pin.sym} 360 300 0 0 {name=l17 lab=LD}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=C1P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 100 560 100 {lab=Y3}
C {lab_pin.sym} 560 100 0 0 {name=l20 lab=Y3}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l22 lab=VDD}
N 620 130 620 150 {lab=QB3}
N 620 150 620 170 {lab=QB3}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=QB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=C1N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 200 560 200 {lab=LD}
C {lab_pin.sym} 560 200 0 0 {name=l24 lab=LD}
C {lab_pin.sym} 620 200 0 1 {name=l25 lab=VSS}
N 620 230 620 250 {lab=N33}
N 620 250 620 270 {lab=N33}
C {lab_pin.sym} 620 250 0 1 {name=l26 lab=N33}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=C2N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 300 560 300 {lab=Y3}
C {lab_pin.sym} 560 300 0 0 {name=l27 lab=Y3}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=O1P3
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 780 100 760 100 {lab=QB3}
N 760 100 760 150 {lab=QB3}
N 760 150 760 200 {lab=QB3}
N 760 200 780 200 {lab=QB3}
C {lab_pin.sym} 760 150 0 0 {name=l30 lab=QB3}
C {lab_pin.sym} 820 70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=VDD}
N 820 130 820 150 {lab=P3}
N 820 150 820 170 {lab=P3}
C {lab_pin.sym} 820 150 0 1 {name=l33 lab=P3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=O1N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=VSS}
T {bit 2} 40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=A1P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 500 160 500 {lab=P_IN2}
C {lab_pin.sym} 160 500 0 0 {name=l40 lab=P_IN2}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l42 lab=VDD}
N 220 530 220 550 {lab=N12}
N 220 550 220 570 {lab=N12}
C {lab_pin.sym} 220 550 0 1 {name=l43 lab=N12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=A2P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 600 160 600 {lab=LD}
C {lab_pin.sym} 160 600 0 0 {name=l44 lab=LD}
C {lab_pin.sym} 220 600 0 1 {name=l45 lab=VDD}
N 220 630 220 650 {lab=X2}
N 220 650 220 670 {lab=X2}
C {lab_pin.sym} 220 650 0 1 {name=l46 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=A1N2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 180 700 160 700 {lab=P_IN2}
C {lab_pin.sym} 160 700 0 0 {name=l47 lab=P_IN2}
C {lab_pin.sym} 220 700 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 220 730 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=B1P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 600 360 600 {lab=LD}
C {lab_pin.sym} 360 600 0 0 {name=l50 lab=LD}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VDD}
N 420 630 420 650 {lab=Y2}
N 420 650 420 670 {lab=Y2}
C {lab_pin.sym} 420 650 0 1 {name=l53 lab=Y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=B1N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 700 360 700 {lab=X2}
C {lab_pin.sym} 360 700 0 0 {name=l54 lab=X2}
C {lab_pin.sym} 420 700 0 1 {name=l55 lab=VSS}
N 420 730 420 750 {lab=N22}
N 420 750 420 770 {lab=N22}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=N22}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=B2N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 800 360 800 {lab=LD}
C {lab_pin.sym} 360 800 0 0 {name=l57 lab=LD}
C {lab_pin.sym} 420 800 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 420 830 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=C1P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 600 560 600 {lab=Y2}
C {lab_pin.sym} 560 600 0 0 {name=l60 lab=Y2}
C {lab_pin.sym} 620 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l62 lab=VDD}
N 620 630 620 650 {lab=QB2}
N 620 650 620 670 {lab=QB2}
C {lab_pin.sym} 620 650 0 1 {name=l63 lab=QB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=C1N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 700 560 700 {lab=LD}
C {lab_pin.sym} 560 700 0 0 {name=l64 lab=LD}
C {lab_pin.sym} 620 700 0 1 {name=l65 lab=VSS}
N 620 730 620 750 {lab=N32}
N 620 750 620 770 {lab=N32}
C {lab_pin.sym} 620 750 0 1 {name=l66 lab=N32}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=C2N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 800 560 800 {lab=Y2}
C {lab_pin.sym} 560 800 0 0 {name=l67 lab=Y2}
C {lab_pin.sym} 620 800 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=O1P2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 780 600 760 600 {lab=QB2}
N 760 600 760 650 {lab=QB2}
N 760 650 760 700 {lab=QB2}
N 760 700 780 700 {lab=QB2}
C {lab_pin.sym} 760 650 0 0 {name=l70 lab=QB2}
C {lab_pin.sym} 820 570 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=VDD}
N 820 630 820 650 {lab=P2}
N 820 650 820 670 {lab=P2}
C {lab_pin.sym} 820 650 0 1 {name=l73 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=O1N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 820 700 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 820 730 0 1 {name=l75 lab=VSS}
T {bit 1} 40 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=A1P1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 1000 160 1000 {lab=P_IN1}
C {lab_pin.sym} 160 1000 0 0 {name=l80 lab=P_IN1}
C {lab_pin.sym} 220 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l82 lab=VDD}
N 220 1030 220 1050 {lab=N11}
N 220 1050 220 1070 {lab=N11}
C {lab_pin.sym} 220 1050 0 1 {name=l83 lab=N11}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=A2P1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 1100 160 1100 {lab=LD}
C {lab_pin.sym} 160 1100 0 0 {name=l84 lab=LD}
C {lab_pin.sym} 220 1100 0 1 {name=l85 lab=VDD}
N 220 1130 220 1150 {lab=X1}
N 220 1150 220 1170 {lab=X1}
C {lab_pin.sym} 220 1150 0 1 {name=l86 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=A1N1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 180 1200 160 1200 {lab=P_IN1}
C {lab_pin.sym} 160 1200 0 0 {name=l87 lab=P_IN1}
C {lab_pin.sym} 220 1200 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 220 1230 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=B1P1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1100 360 1100 {lab=LD}
C {lab_pin.sym} 360 1100 0 0 {name=l90 lab=LD}
C {lab_pin.sym} 420 1070 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 420 1100 0 1 {name=l92 lab=VDD}
N 420 1130 420 1150 {lab=Y1}
N 420 1150 420 1170 {lab=Y1}
C {lab_pin.sym} 420 1150 0 1 {name=l93 lab=Y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=B1N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1200 360 1200 {lab=X1}
C {lab_pin.sym} 360 1200 0 0 {name=l94 lab=X1}
C {lab_pin.sym} 420 1200 0 1 {name=l95 lab=VSS}
N 420 1230 420 1250 {lab=N21}
N 420 1250 420 1270 {lab=N21}
C {lab_pin.sym} 420 1250 0 1 {name=l96 lab=N21}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=B2N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1300 360 1300 {lab=LD}
C {lab_pin.sym} 360 1300 0 0 {name=l97 lab=LD}
C {lab_pin.sym} 420 1300 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 420 1330 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=C1P1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1100 560 1100 {lab=Y1}
C {lab_pin.sym} 560 1100 0 0 {name=l100 lab=Y1}
C {lab_pin.sym} 620 1070 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 620 1100 0 1 {name=l102 lab=VDD}
N 620 1130 620 1150 {lab=QB1}
N 620 1150 620 1170 {lab=QB1}
C {lab_pin.sym} 620 1150 0 1 {name=l103 lab=QB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=C1N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1200 560 1200 {lab=LD}
C {lab_pin.sym} 560 1200 0 0 {name=l104 lab=LD}
C {lab_pin.sym} 620 1200 0 1 {name=l105 lab=VSS}
N 620 1230 620 1250 {lab=N31}
N 620 1250 620 1270 {lab=N31}
C {lab_pin.sym} 620 1250 0 1 {name=l106 lab=N31}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=C2N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1300 560 1300 {lab=Y1}
C {lab_pin.sym} 560 1300 0 0 {name=l107 lab=Y1}
C {lab_pin.sym} 620 1300 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 620 1330 0 1 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=O1P1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 780 1100 760 1100 {lab=QB1}
N 760 1100 760 1150 {lab=QB1}
N 760 1150 760 1200 {lab=QB1}
N 760 1200 780 1200 {lab=QB1}
C {lab_pin.sym} 760 1150 0 0 {name=l110 lab=QB1}
C {lab_pin.sym} 820 1070 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 820 1100 0 1 {name=l112 lab=VDD}
N 820 1130 820 1150 {lab=P1}
N 820 1150 820 1170 {lab=P1}
C {lab_pin.sym} 820 1150 0 1 {name=l113 lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=O1N1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 820 1230 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=O2P1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
N 980 1100 960 1100 {lab=P1}
N 960 1100 960 1150 {lab=P1}
N 960 1150 960 1200 {lab=P1}
N 960 1200 980 1200 {lab=P1}
C {lab_pin.sym} 960 1150 0 0 {name=l116 lab=P1}
C {lab_pin.sym} 1020 1070 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1020 1100 0 1 {name=l118 lab=VDD}
N 1020 1130 1020 1150 {lab=PB1}
N 1020 1150 1020 1170 {lab=PB1}
C {lab_pin.sym} 1020 1150 0 1 {name=l119 lab=PB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=O2N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1020 1200 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1020 1230 0 1 {name=l121 lab=VSS}
T {bit 0} 40 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=A1P0
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 1500 160 1500 {lab=P_IN0}
C {lab_pin.sym} 160 1500 0 0 {name=l130 lab=P_IN0}
C {lab_pin.sym} 220 1470 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 220 1500 0 1 {name=l132 lab=VDD}
N 220 1530 220 1550 {lab=N10}
N 220 1550 220 1570 {lab=N10}
C {lab_pin.sym} 220 1550 0 1 {name=l133 lab=N10}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=A2P0
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 180 1600 160 1600 {lab=LD}
C {lab_pin.sym} 160 1600 0 0 {name=l134 lab=LD}
C {lab_pin.sym} 220 1600 0 1 {name=l135 lab=VDD}
N 220 1630 220 1650 {lab=X0}
N 220 1650 220 1670 {lab=X0}
C {lab_pin.sym} 220 1650 0 1 {name=l136 lab=X0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=A1N0
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 180 1700 160 1700 {lab=P_IN0}
C {lab_pin.sym} 160 1700 0 0 {name=l137 lab=P_IN0}
C {lab_pin.sym} 220 1700 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 220 1730 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=B1P0
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1600 360 1600 {lab=LD}
C {lab_pin.sym} 360 1600 0 0 {name=l140 lab=LD}
C {lab_pin.sym} 420 1570 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 420 1600 0 1 {name=l142 lab=VDD}
N 420 1630 420 1650 {lab=Y0}
N 420 1650 420 1670 {lab=Y0}
C {lab_pin.sym} 420 1650 0 1 {name=l143 lab=Y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=B1N0
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1700 360 1700 {lab=X0}
C {lab_pin.sym} 360 1700 0 0 {name=l144 lab=X0}
C {lab_pin.sym} 420 1700 0 1 {name=l145 lab=VSS}
N 420 1730 420 1750 {lab=N20}
N 420 1750 420 1770 {lab=N20}
C {lab_pin.sym} 420 1750 0 1 {name=l146 lab=N20}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=B2N0
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 380 1800 360 1800 {lab=LD}
C {lab_pin.sym} 360 1800 0 0 {name=l147 lab=LD}
C {lab_pin.sym} 420 1800 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 420 1830 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=C1P0
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1600 560 1600 {lab=Y0}
C {lab_pin.sym} 560 1600 0 0 {name=l150 lab=Y0}
C {lab_pin.sym} 620 1570 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 620 1600 0 1 {name=l152 lab=VDD}
N 620 1630 620 1650 {lab=QB0}
N 620 1650 620 1670 {lab=QB0}
C {lab_pin.sym} 620 1650 0 1 {name=l153 lab=QB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=C1N0
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1700 560 1700 {lab=LD}
C {lab_pin.sym} 560 1700 0 0 {name=l154 lab=LD}
C {lab_pin.sym} 620 1700 0 1 {name=l155 lab=VSS}
N 620 1730 620 1750 {lab=N30}
N 620 1750 620 1770 {lab=N30}
C {lab_pin.sym} 620 1750 0 1 {name=l156 lab=N30}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=C2N0
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 580 1800 560 1800 {lab=Y0}
C {lab_pin.sym} 560 1800 0 0 {name=l157 lab=Y0}
C {lab_pin.sym} 620 1800 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 620 1830 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=O1P0
model=sg13_lv_pmos
spiceprefix=X
w=3u
l=0.13u
ng=1
m=1}
N 780 1600 760 1600 {lab=QB0}
N 760 1600 760 1650 {lab=QB0}
N 760 1650 760 1700 {lab=QB0}
N 760 1700 780 1700 {lab=QB0}
C {lab_pin.sym} 760 1650 0 0 {name=l160 lab=QB0}
C {lab_pin.sym} 820 1570 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 820 1600 0 1 {name=l162 lab=VDD}
N 820 1630 820 1650 {lab=P0}
N 820 1650 820 1670 {lab=P0}
C {lab_pin.sym} 820 1650 0 1 {name=l163 lab=P0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=O1N0
model=sg13_lv_nmos
spiceprefix=X
w=0.75u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 820 1700 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 820 1730 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=O2P0
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=0.13u
ng=2
m=1}
N 980 1600 960 1600 {lab=P0}
N 960 1600 960 1650 {lab=P0}
N 960 1650 960 1700 {lab=P0}
N 960 1700 980 1700 {lab=P0}
C {lab_pin.sym} 960 1650 0 0 {name=l166 lab=P0}
C {lab_pin.sym} 1020 1570 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1020 1600 0 1 {name=l168 lab=VDD}
N 1020 1630 1020 1650 {lab=PB0}
N 1020 1650 1020 1670 {lab=PB0}
C {lab_pin.sym} 1020 1650 0 1 {name=l169 lab=PB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=O2N0
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1020 1700 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1020 1730 0 1 {name=l171 lab=VSS}
