v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_tspc: 2/3 cell in TSPC latches on VDD, for cells 3 and 4 (CK up to ~1.2 GHz).
Vaucher's cell, as div23_cml, with each latch's gate folded into its first stage:
  L1 (transparent CK high, n-TSPC): Q1B = Q2 or Q4 (stage 1 a NOR, stage 2 inverts)
  L2 (transparent CK low, p-TSPC): Q2B = Q1B, and OUT = not Q2B (one inverter)
  L3 (transparent CK high, n-TSPC): Q3 = MI and OUT (stage 1 a NAND)
  L4 (transparent CK low, p-TSPC): Q4 = Q3 and P (stage 1 a NAND)
/2: OUT toggles each CK period (Q1B = OUT while Q4 = 0); Q4 = 1 holds Q1B at 1, so OUT stays
high one period more (/3). MO = Q3 through two inverters, MOB between them (cell 2's CML
input takes MO and MOB). The OUT inverter is also the Q2 that L1 and L3 read. 36 MOS (the
previous cut, static gates before the latches: 48). Devices 1u NMOS, 2u PMOS where two PMOS
are in series: each stage ~30 to 50 ps, inside the 0.4 ns half period of 1.2 GHz. Stage-1
nodes and latch outputs are dynamic in their hold phase (at most ~1 ns at cell 4's clock).} 60 -380 0 0 0.25 0.25 {}
T {L1 stage 1: NOR} 160 20 0 0 0.3 0.3 {}
T {L1 stage 2} 460 20 0 0 0.3 0.3 {}
T {L2 (p-TSPC)} 660 20 0 0 0.3 0.3 {}
T {OUT} 1060 20 0 0 0.3 0.3 {}
T {L3 stage 1: NAND} 1260 20 0 0 0.3 0.3 {}
T {L3 stage 2} 1560 20 0 0 0.3 0.3 {}
T {MO buffers} 1760 20 0 0 0.3 0.3 {}
T {L4 stage 1: NAND} 2160 20 0 0 0.3 0.3 {}
T {L4 stage 2} 2460 20 0 0 0.3 0.3 {}
C {ipin.sym} -100 100 0 0 {name=p0 lab=CK}
C {ipin.sym} -100 140 0 0 {name=p1 lab=MI}
C {ipin.sym} -100 180 0 0 {name=p2 lab=P}
C {opin.sym} -100 220 0 0 {name=p3 lab=OUT}
C {opin.sym} -100 260 0 0 {name=p4 lab=MO}
C {iopin.sym} -100 300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 340 0 0 {name=p6 lab=VSS}
C {opin.sym} -100 380 0 0 {name=p7 lab=MOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=L1P1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 180 100 160 100 {lab=OUT}
C {lab_pin.sym} 160 100 0 0 {name=l0 lab=OUT}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l2 lab=VDD}
N 220 130 220 150 {lab=G1}
N 220 150 220 170 {lab=G1}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=L1P2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {L1P1, L1P2: series PMOS of the NOR, 2 x for the stack} 60 540 0 0 0.2 0.2 {}
N 180 200 160 200 {lab=Q4}
C {lab_pin.sym} 160 200 0 0 {name=l4 lab=Q4}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=VDD}
N 220 230 220 250 {lab=A1}
N 220 250 220 270 {lab=A1}
C {lab_pin.sym} 220 250 0 1 {name=l6 lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=L1N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {L1N1: clocked pull-down} 60 556 0 0 0.2 0.2 {}
N 180 300 160 300 {lab=CK}
C {lab_pin.sym} 160 300 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 220 300 0 1 {name=l8 lab=VSS}
N 220 330 220 350 {lab=B1}
N 220 350 220 370 {lab=B1}
N 220 350 340 350 {lab=B1}
N 340 350 340 370 {lab=B1}
C {lab_pin.sym} 280 350 0 1 {name=l9 lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=L1N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {L1N2, L1N3: NOR pull-downs} 60 572 0 0 0.2 0.2 {}
N 180 400 160 400 {lab=OUT}
C {lab_pin.sym} 160 400 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=L1N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 300 400 280 400 {lab=Q4}
C {lab_pin.sym} 280 400 0 0 {name=l13 lab=Q4}
C {lab_pin.sym} 340 400 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 340 430 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=L1P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {L1P3, L1N4, L1N5: stage 2,} 460 540 0 0 0.2 0.2 {}
T {Q1B = not A1 while CK is high} 460 556 0 0 0.2 0.2 {}
N 480 200 460 200 {lab=A1}
C {lab_pin.sym} 460 200 0 0 {name=l16 lab=A1}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 520 200 0 1 {name=l18 lab=VDD}
N 520 230 520 250 {lab=Q1B}
N 520 250 520 270 {lab=Q1B}
C {lab_pin.sym} 520 250 0 1 {name=l19 lab=Q1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=L1N4
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 480 300 460 300 {lab=CK}
C {lab_pin.sym} 460 300 0 0 {name=l20 lab=CK}
C {lab_pin.sym} 520 300 0 1 {name=l21 lab=VSS}
N 520 330 520 350 {lab=C1}
N 520 350 520 370 {lab=C1}
C {lab_pin.sym} 520 350 0 1 {name=l22 lab=C1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=L1N5
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 480 400 460 400 {lab=A1}
C {lab_pin.sym} 460 400 0 0 {name=l23 lab=A1}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 430 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=L2P1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {L2P1, L2P2 / L2P3, L2P4: clocked and data} 660 540 0 0 0.2 0.2 {}
T {pull-ups in series, 2u each; L2N1 0.5u} 660 556 0 0 0.2 0.2 {}
T {L2N2 1u: drives the OUT inverter (~5 fF)} 660 572 0 0 0.2 0.2 {}
N 680 100 660 100 {lab=CK}
C {lab_pin.sym} 660 100 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 720 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 720 100 0 1 {name=l28 lab=VDD}
N 720 130 720 150 {lab=E2}
N 720 150 720 170 {lab=E2}
C {lab_pin.sym} 720 150 0 1 {name=l29 lab=E2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=L2P2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 680 200 660 200 {lab=Q1B}
C {lab_pin.sym} 660 200 0 0 {name=l30 lab=Q1B}
C {lab_pin.sym} 720 200 0 1 {name=l31 lab=VDD}
N 720 230 720 250 {lab=A2}
N 720 250 720 270 {lab=A2}
C {lab_pin.sym} 720 250 0 1 {name=l32 lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=L2N1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 680 300 660 300 {lab=Q1B}
C {lab_pin.sym} 660 300 0 0 {name=l33 lab=Q1B}
C {lab_pin.sym} 720 300 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 720 330 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=L2P3
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 880 100 860 100 {lab=CK}
C {lab_pin.sym} 860 100 0 0 {name=l36 lab=CK}
C {lab_pin.sym} 920 70 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l38 lab=VDD}
N 920 130 920 150 {lab=F2}
N 920 150 920 170 {lab=F2}
C {lab_pin.sym} 920 150 0 1 {name=l39 lab=F2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=L2P4
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 880 200 860 200 {lab=A2}
C {lab_pin.sym} 860 200 0 0 {name=l40 lab=A2}
C {lab_pin.sym} 920 200 0 1 {name=l41 lab=VDD}
N 920 230 920 250 {lab=Q2B}
N 920 250 920 270 {lab=Q2B}
C {lab_pin.sym} 920 250 0 1 {name=l42 lab=Q2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=L2N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 880 300 860 300 {lab=A2}
C {lab_pin.sym} 860 300 0 0 {name=l43 lab=A2}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=OP
model=sg13_lv_pmos
spiceprefix=X
w=3u
l=0.13u
ng=1
m=1}
T {OP, ON: OUT = not Q2B: the next cell's clock} 1060 540 0 0 0.2 0.2 {}
T {(~16 fF of gates, ~4 fF of route), L1 and L3} 1060 556 0 0 0.2 0.2 {}
N 1080 200 1060 200 {lab=Q2B}
N 1060 200 1060 250 {lab=Q2B}
N 1060 250 1060 300 {lab=Q2B}
N 1060 300 1080 300 {lab=Q2B}
C {lab_pin.sym} 1060 250 0 0 {name=l46 lab=Q2B}
C {lab_pin.sym} 1120 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1120 200 0 1 {name=l48 lab=VDD}
N 1120 230 1120 250 {lab=OUT}
N 1120 250 1120 270 {lab=OUT}
C {lab_pin.sym} 1120 250 0 1 {name=l49 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=ON
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1120 300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1120 330 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=L3P1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {L3P1, L3P2: NAND pull-ups} 1260 620 0 0 0.2 0.2 {}
T {L3N1..L3N3: 3-stack, 1.5 x} 1260 636 0 0 0.2 0.2 {}
N 1280 200 1260 200 {lab=MI}
C {lab_pin.sym} 1260 200 0 0 {name=l52 lab=MI}
C {lab_pin.sym} 1320 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l54 lab=VDD}
N 1320 230 1320 250 {lab=A3}
N 1320 250 1320 270 {lab=A3}
N 1320 250 1440 250 {lab=A3}
N 1440 230 1440 250 {lab=A3}
C {lab_pin.sym} 1380 250 0 1 {name=l55 lab=A3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 200 0 0 {name=L3P2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1400 200 1380 200 {lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l56 lab=OUT}
C {lab_pin.sym} 1440 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1440 200 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=L3N1
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
N 1280 300 1260 300 {lab=CK}
C {lab_pin.sym} 1260 300 0 0 {name=l59 lab=CK}
C {lab_pin.sym} 1320 300 0 1 {name=l60 lab=VSS}
N 1320 330 1320 350 {lab=B3}
N 1320 350 1320 370 {lab=B3}
C {lab_pin.sym} 1320 350 0 1 {name=l61 lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=L3N2
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
N 1280 400 1260 400 {lab=MI}
C {lab_pin.sym} 1260 400 0 0 {name=l62 lab=MI}
C {lab_pin.sym} 1320 400 0 1 {name=l63 lab=VSS}
N 1320 430 1320 450 {lab=D3}
N 1320 450 1320 470 {lab=D3}
C {lab_pin.sym} 1320 450 0 1 {name=l64 lab=D3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=L3N3
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
N 1280 500 1260 500 {lab=OUT}
C {lab_pin.sym} 1260 500 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1320 500 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1320 530 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=L3P3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {L3P3, L3N4, L3N5: stage 2,} 1560 620 0 0 0.2 0.2 {}
T {Q3 = not A3 while CK is high} 1560 636 0 0 0.2 0.2 {}
N 1580 200 1560 200 {lab=A3}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=A3}
C {lab_pin.sym} 1620 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l70 lab=VDD}
N 1620 230 1620 250 {lab=Q3}
N 1620 250 1620 270 {lab=Q3}
C {lab_pin.sym} 1620 250 0 1 {name=l71 lab=Q3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=L3N4
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1580 300 1560 300 {lab=CK}
C {lab_pin.sym} 1560 300 0 0 {name=l72 lab=CK}
C {lab_pin.sym} 1620 300 0 1 {name=l73 lab=VSS}
N 1620 330 1620 350 {lab=C3}
N 1620 350 1620 370 {lab=C3}
C {lab_pin.sym} 1620 350 0 1 {name=l74 lab=C3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=L3N5
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1580 400 1560 400 {lab=A3}
C {lab_pin.sym} 1560 400 0 0 {name=l75 lab=A3}
C {lab_pin.sym} 1620 400 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1620 430 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=B1P
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {B1P, B1N: MOB, cell 2's MIN gate (8u) and ~50 um} 1760 540 0 0 0.2 0.2 {}
T {B2P, B2N: MO, drives DIV: p_latch's four clocks,} 1760 556 0 0 0.2 0.2 {}
T {cell 3's MI and ~100 um out of the block} 1760 572 0 0 0.2 0.2 {}
N 1780 200 1760 200 {lab=Q3}
N 1760 200 1760 250 {lab=Q3}
N 1760 250 1760 300 {lab=Q3}
N 1760 300 1780 300 {lab=Q3}
C {lab_pin.sym} 1760 250 0 0 {name=l78 lab=Q3}
C {lab_pin.sym} 1820 170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 200 0 1 {name=l80 lab=VDD}
N 1820 230 1820 250 {lab=MOB}
N 1820 250 1820 270 {lab=MOB}
C {lab_pin.sym} 1820 250 0 1 {name=l81 lab=MOB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=B1N
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1820 300 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1820 330 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=B2P
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=2
m=1}
N 1980 200 1960 200 {lab=MOB}
N 1960 200 1960 250 {lab=MOB}
N 1960 250 1960 300 {lab=MOB}
N 1960 300 1980 300 {lab=MOB}
C {lab_pin.sym} 1960 250 0 0 {name=l84 lab=MOB}
C {lab_pin.sym} 2020 170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2020 200 0 1 {name=l86 lab=VDD}
N 2020 230 2020 250 {lab=MO}
N 2020 250 2020 270 {lab=MO}
C {lab_pin.sym} 2020 250 0 1 {name=l87 lab=MO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=B2N
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2020 300 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=L4P1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {L4P1: clocked pull-up, L4P2, L4P3: NAND} 2160 540 0 0 0.2 0.2 {}
T {pull-ups, 2u each under the clocked one;} 2160 556 0 0 0.2 0.2 {}
T {L4N1, L4N2: NAND series pull-downs} 2160 572 0 0 0.2 0.2 {}
N 2180 100 2160 100 {lab=CK}
C {lab_pin.sym} 2160 100 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 2220 70 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=l92 lab=VDD}
N 2220 130 2220 150 {lab=E4}
N 2220 150 2220 170 {lab=E4}
N 2220 150 2340 150 {lab=E4}
N 2340 150 2340 170 {lab=E4}
C {lab_pin.sym} 2280 150 0 1 {name=l93 lab=E4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=L4P2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 2180 200 2160 200 {lab=Q3}
C {lab_pin.sym} 2160 200 0 0 {name=l94 lab=Q3}
C {lab_pin.sym} 2220 200 0 1 {name=l95 lab=VDD}
N 2220 230 2220 250 {lab=A4}
N 2220 250 2220 270 {lab=A4}
N 2220 250 2340 250 {lab=A4}
N 2340 230 2340 250 {lab=A4}
C {lab_pin.sym} 2280 250 0 1 {name=l96 lab=A4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 200 0 0 {name=L4P3
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 2300 200 2280 200 {lab=P}
C {lab_pin.sym} 2280 200 0 0 {name=l97 lab=P}
C {lab_pin.sym} 2340 200 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=L4N1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 2180 300 2160 300 {lab=Q3}
C {lab_pin.sym} 2160 300 0 0 {name=l99 lab=Q3}
C {lab_pin.sym} 2220 300 0 1 {name=l100 lab=VSS}
N 2220 330 2220 350 {lab=G4}
N 2220 350 2220 370 {lab=G4}
C {lab_pin.sym} 2220 350 0 1 {name=l101 lab=G4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=L4N2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 2180 400 2160 400 {lab=P}
C {lab_pin.sym} 2160 400 0 0 {name=l102 lab=P}
C {lab_pin.sym} 2220 400 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 430 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=L4P4
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
T {L4P4, L4P5, L4N3: stage 2,} 2460 540 0 0 0.2 0.2 {}
T {Q4 = not A4 while CK is low} 2460 556 0 0 0.2 0.2 {}
N 2480 100 2460 100 {lab=CK}
C {lab_pin.sym} 2460 100 0 0 {name=l105 lab=CK}
C {lab_pin.sym} 2520 70 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2520 100 0 1 {name=l107 lab=VDD}
N 2520 130 2520 150 {lab=F4}
N 2520 150 2520 170 {lab=F4}
C {lab_pin.sym} 2520 150 0 1 {name=l108 lab=F4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=L4P5
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 2480 200 2460 200 {lab=A4}
C {lab_pin.sym} 2460 200 0 0 {name=l109 lab=A4}
C {lab_pin.sym} 2520 200 0 1 {name=l110 lab=VDD}
N 2520 230 2520 250 {lab=Q4}
N 2520 250 2520 270 {lab=Q4}
C {lab_pin.sym} 2520 250 0 1 {name=l111 lab=Q4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=L4N3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 2480 300 2460 300 {lab=A4}
C {lab_pin.sym} 2460 300 0 0 {name=l112 lab=A4}
C {lab_pin.sym} 2520 300 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2520 330 0 1 {name=l114 lab=VSS}
