v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmon: phase monitor. LATE is high for a reference cycle after UP or DN stayed high longer
than ~1.5 ns after its rising edge. UP rises on REF's edge (a precharged detector), so UP is
sampled at REF delayed by the delay line (TSPC flop FU); DN rises on DIV's edge, so a ramp
that starts at DN's edge and resets when DN falls is sampled at REF's edge (flop FD): DN is
late when it rose more than a delay before REF. Both delays are the same stage: an inverter,
an RC ramp charged through a PMOS and an rppd and cleared by an NMOS, two inverters. REF
clocks both flops, so a stuck UP (no DIV) is flagged every cycle (4 of 4, bench monitors, five
corners) and a short pulse (lock) is not. LATE = NAND(QU, QD) rises 1.4 to 2.5 ns after REF's
edge in a late cycle (same runs) and holds to the same point of the next cycle, so the logic
reads it at REF's next edge. Threshold 1.5 ns at tt, 1.15 to 2.14 ns over the corners.} -60 -420 0 0 0.25 0.25 {}
T {REF delay line: REFD = REF + ~1.65 ns} 60 -150 0 0 0.3 0.3 {}
T {DN ramp: DNL = DN high for ~1.5 ns} 60 380 0 0 0.3 0.3 {}
T {FU: TSPC flop, D = UP, CLK = REFD} 740 -150 0 0 0.3 0.3 {}
T {FD: TSPC flop, D = DNL, CLK = REF} 740 380 0 0 0.3 0.3 {}
T {LATE = not QU or not QD} 1150 220 0 0 0.3 0.3 {}
C {iopin.sym} -100 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 95 0 0 {name=p3 lab=REF}
C {ipin.sym} 0 595 0 0 {name=p4 lab=DN}
C {ipin.sym} 700 100 0 0 {name=p5 lab=UP}
C {opin.sym} 1400 360 0 0 {name=p6 lab=LATE}
N 0 95 80 95 {lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 45 0 0 {name=A1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 145 0 0 {name=A2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {A1, A2: REF inverter, B1, B2's twin} 40 220 0 0 0.2 0.2 {}
N 80 45 80 95 {lab=REF}
N 80 95 80 145 {lab=REF}
N 120 75 120 95 {lab=REFB}
N 120 95 120 115 {lab=REFB}
N 120 95 230 95 {lab=REFB}
C {lab_pin.sym} 120 15 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 45 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 175 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 145 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=A3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 230 0 230 95 {lab=REFB}
N 230 95 230 190 {lab=REFB}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l6 lab=VDD}
N 270 30 270 70 {lab=RA}
C {sg13g2_pr/rppd.sym} 270 100 0 0 {name=RA
model=rppd
spiceprefix=X
w=0.5u
l=61u
m=1
b=0
body=VSS}
T {RA: rppd (low TC) with CA sets the ramp:} 290 40 0 0 0.2 0.2 {}
T {0.69 RA CA ~1.1 ns; 61 um puts UP's} 290 56 0 0 0.2 0.2 {}
T {threshold at 1.5 ns at tt} 290 72 0 0 0.2 0.2 {}
N 270 130 270 145 {lab=RR}
N 270 145 270 160 {lab=RR}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 190 0 0 {name=A4
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {A4: clears the ramp in ~0.1 ns} 160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 190 0 1 {name=l8 lab=VSS}
N 270 145 350 145 {lab=RR}
N 350 145 430 145 {lab=RR}
C {sg13g2_pr/cap_cmim.sym} 350 175 0 0 {name=CA
model=cap_cmim
spiceprefix=X
w=5.7u
l=5.7u
m=1}
T {CA: 50 fF, far above the} 370 200 0 0 0.2 0.2 {}
T {inverter's ~2 fF gate} 370 216 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 205 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 95 0 0 {name=A5
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 195 0 0 {name=A6
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
N 430 95 430 145 {lab=RR}
N 430 145 430 195 {lab=RR}
C {lab_pin.sym} 470 65 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 470 95 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 470 225 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 470 195 0 1 {name=l13 lab=VSS}
N 470 125 470 145 {lab=RRB}
N 470 145 470 165 {lab=RRB}
N 470 145 530 145 {lab=RRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 95 0 0 {name=A7
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 195 0 0 {name=A8
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {A5..A8: threshold and clock drive (FU's 4 gates)} 430 260 0 0 0.2 0.2 {}
N 530 95 530 145 {lab=RRB}
N 530 145 530 195 {lab=RRB}
C {lab_pin.sym} 570 65 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 570 95 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 570 225 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 570 195 0 1 {name=l17 lab=VSS}
N 570 125 570 145 {lab=REFD}
N 570 145 570 165 {lab=REFD}
N 570 145 650 145 {lab=REFD}
C {lab_pin.sym} 650 145 0 1 {name=l18 lab=REFD}
N 0 595 80 595 {lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 545 0 0 {name=B1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 645 0 0 {name=B2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {B1..B8: the REF line's twin, so DN's} 40 720 0 0 0.2 0.2 {}
T {and UP's thresholds track. B1, B2 (1u, 0.5u)} 40 736 0 0 0.2 0.2 {}
T {load DN as U1, U3 load UP: the detector's} 40 752 0 0 0.2 0.2 {}
T {UP and DN see equal loads from pmon} 40 768 0 0 0.2 0.2 {}
N 80 545 80 595 {lab=DN}
N 80 595 80 645 {lab=DN}
N 120 575 120 595 {lab=DNB}
N 120 595 120 615 {lab=DNB}
N 120 595 230 595 {lab=DNB}
C {lab_pin.sym} 120 515 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 120 545 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 120 675 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 120 645 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=B3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 230 500 230 595 {lab=DNB}
N 230 595 230 690 {lab=DNB}
C {lab_pin.sym} 270 470 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 270 500 0 1 {name=l24 lab=VDD}
N 270 530 270 570 {lab=RB}
C {sg13g2_pr/rppd.sym} 270 600 0 0 {name=RB
model=rppd
spiceprefix=X
w=0.5u
l=54u
m=1
b=0
body=VSS}
T {RB: 54 um, shorter than RA by the} 290 540 0 0 0.2 0.2 {}
T {detector's REF-to-UP delay and FD's} 290 556 0 0 0.2 0.2 {}
T {setup, so both thresholds are ~1.5 ns} 290 572 0 0 0.2 0.2 {}
N 270 630 270 645 {lab=DR}
N 270 645 270 660 {lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 690 0 0 {name=B4
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 270 720 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 270 690 0 1 {name=l26 lab=VSS}
N 270 645 350 645 {lab=DR}
N 350 645 430 645 {lab=DR}
C {sg13g2_pr/cap_cmim.sym} 350 675 0 0 {name=CB
model=cap_cmim
spiceprefix=X
w=5.7u
l=5.7u
m=1}
C {lab_pin.sym} 350 705 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 595 0 0 {name=B5
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 695 0 0 {name=B6
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
N 430 595 430 645 {lab=DR}
N 430 645 430 695 {lab=DR}
C {lab_pin.sym} 470 565 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 470 595 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 470 725 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 470 695 0 1 {name=l31 lab=VSS}
N 470 625 470 645 {lab=DRB}
N 470 645 470 665 {lab=DRB}
N 470 645 530 645 {lab=DRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 595 0 0 {name=B7
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 695 0 0 {name=B8
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 530 595 530 645 {lab=DRB}
N 530 645 530 695 {lab=DRB}
C {lab_pin.sym} 570 565 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 570 595 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 570 725 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 570 695 0 1 {name=l35 lab=VSS}
N 570 625 570 645 {lab=DNL}
N 570 645 570 665 {lab=DNL}
N 570 645 650 645 {lab=DNL}
C {lab_pin.sym} 650 645 0 1 {name=l36 lab=DNL}
N 650 645 700 645 {lab=DNL}
N 700 645 700 600 {lab=DNL}
N 700 600 760 600 {lab=DNL}
N 700 100 760 100 {lab=UP}
N 760 0 760 100 {lab=UP}
N 760 100 760 200 {lab=UP}
N 760 0 800 0 {lab=UP}
N 760 200 800 200 {lab=UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=U1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=U2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=U3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {FU and FD: the 9-transistor TSPC flop} 740 300 0 0 0.2 0.2 {}
T {(QB = not D); minimum-scale, each} 740 316 0 0 0.2 0.2 {}
T {output holds at most a half period} 740 332 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l39 lab=REFD}
C {lab_pin.sym} 840 100 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 840 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 840 200 0 1 {name=l42 lab=VSS}
N 840 30 840 70 {lab=UA}
N 840 130 840 150 {lab=UX}
N 840 150 840 170 {lab=UX}
N 840 150 900 150 {lab=UX}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 40 0 0 {name=U4
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 150 0 0 {name=U5
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 240 0 0 {name=U6
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 900 40 0 0 {name=l43 lab=REFD}
C {lab_pin.sym} 900 240 0 0 {name=l44 lab=REFD}
C {lab_pin.sym} 940 10 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 940 40 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 940 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 940 240 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 940 270 0 1 {name=l49 lab=VSS}
N 940 70 940 95 {lab=UY}
N 940 95 940 120 {lab=UY}
N 940 180 940 210 {lab=UB}
N 940 95 980 95 {lab=UY}
N 980 40 980 95 {lab=UY}
N 980 95 980 240 {lab=UY}
N 980 40 1000 40 {lab=UY}
N 980 240 1000 240 {lab=UY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 40 0 0 {name=U7
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 150 0 0 {name=U8
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 240 0 0 {name=U9
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1000 150 0 0 {name=l50 lab=REFD}
C {lab_pin.sym} 1040 10 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1040 40 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1040 150 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1040 240 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1040 270 0 1 {name=l55 lab=VSS}
N 1040 70 1040 95 {lab=QU}
N 1040 95 1040 120 {lab=QU}
N 1040 180 1040 210 {lab=UC}
N 1040 95 1100 95 {lab=QU}
C {lab_pin.sym} 1100 95 0 1 {name=l56 lab=QU}
N 760 500 760 600 {lab=DNL}
N 760 600 760 700 {lab=DNL}
N 760 500 800 500 {lab=DNL}
N 760 700 800 700 {lab=DNL}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 500 0 0 {name=D1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=D2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 700 0 0 {name=D3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 840 500 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 800 600 0 0 {name=l59 lab=REF}
C {lab_pin.sym} 840 600 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 840 730 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 840 700 0 1 {name=l62 lab=VSS}
N 840 530 840 570 {lab=DA}
N 840 630 840 650 {lab=DX}
N 840 650 840 670 {lab=DX}
N 840 650 900 650 {lab=DX}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 540 0 0 {name=D4
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 650 0 0 {name=D5
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 740 0 0 {name=D6
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 900 540 0 0 {name=l63 lab=REF}
C {lab_pin.sym} 900 740 0 0 {name=l64 lab=REF}
C {lab_pin.sym} 940 510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 940 540 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 940 650 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 940 740 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 940 770 0 1 {name=l69 lab=VSS}
N 940 570 940 595 {lab=DY}
N 940 595 940 620 {lab=DY}
N 940 680 940 710 {lab=DB}
N 940 595 980 595 {lab=DY}
N 980 540 980 595 {lab=DY}
N 980 595 980 740 {lab=DY}
N 980 540 1000 540 {lab=DY}
N 980 740 1000 740 {lab=DY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 540 0 0 {name=D7
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 650 0 0 {name=D8
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 740 0 0 {name=D9
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1000 650 0 0 {name=l70 lab=REF}
C {lab_pin.sym} 1040 510 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1040 540 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1040 650 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1040 740 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1040 770 0 1 {name=l75 lab=VSS}
N 1040 570 1040 595 {lab=QD}
N 1040 595 1040 620 {lab=QD}
N 1040 680 1040 710 {lab=DC}
N 1040 595 1100 595 {lab=QD}
C {lab_pin.sym} 1100 595 0 1 {name=l76 lab=QD}
N 1100 95 1100 360 {lab=QU}
N 1100 360 1180 360 {lab=QU}
N 1180 300 1180 360 {lab=QU}
N 1180 360 1180 420 {lab=QU}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=N1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=N2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=N3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 510 0 0 {name=N4
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
T {N1..N4: NAND2, LATE to one logic input} 1240 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 300 0 0 {name=l77 lab=QD}
C {lab_pin.sym} 1180 510 0 0 {name=l78 lab=QD}
C {lab_pin.sym} 1220 270 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1320 270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1320 300 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 420 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 510 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1220 540 0 1 {name=l85 lab=VSS}
N 1220 330 1220 360 {lab=LATE}
N 1220 360 1320 360 {lab=LATE}
N 1320 330 1320 360 {lab=LATE}
N 1320 360 1400 360 {lab=LATE}
N 1220 360 1220 390 {lab=LATE}
N 1220 450 1220 480 {lab=NS}
