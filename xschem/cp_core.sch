v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_core: charge-pump current sources, bleed, dump buffer and preset.
Icp = k VMID / R_rep: an OTA holds RREP (the rsil replica of R1 in lpf, same code) at VMID by driving
the gate PG of a cascoded PMOS reference leg; the UP source and a copy leg share PG, so Icp R1 is a
ratio of resistors times VMID. k = 1.875 (output unit 7.5u over reference unit 4u, same length):
0.6 V / 9 kOhm = 66.7 uA -> Icp = 125 uA at TRIM = 7.5.
Trim, geometric without a decoder: the reference leg has 36 + (15 - TRIM) units, the UP and copy legs
36 + TRIM units (binary segments 1, 2, 4, 8 switched at their gates), so
Icp / Icp(7.5) = (36 + TRIM) / (51 - TRIM) = 0.706 at 0000, 1.023 at 1000, 1.417 at 1111, within 0.3%
of 2^((TRIM - 7.5) / 15) (steps 4.7%). TRIM = 1000 = 1.023 x.
DN: the copy leg feeds a wide-swing NMOS diode; the DN sink mirrors it 1:1 (47 units).
Bleed: 2 of the same NMOS units (2 / 47 = 4.26% of Icp), sinking from VT, tracks the trim.
Headroom: VT up to 0.95 V on 1.14 V leaves 0.19 V for mirror + cascode + switch; mirror and cascode
run near weak inversion (~0.38 uA/um at L = 0.5u); mirror Vds ~0.1 V at tt.
Dump buffer: unity gain, complementary input pairs (an NMOS pair alone fails at VT = 0.25 V, a PMOS
pair at 0.95 V), one stage, 2 pF on DUMP as its dominant pole; sources or sinks up to ~80 uA, the
rest of a 125 uA step comes from the 2 pF for the ~0.5 ns of a pulse.
PRESET high: the buffer follows VMID instead of VT, DUMP is tied to VT, and the UP source, the DN sink
and the bleed are off (their cascode gates pulled to the rails), so the detector, which keeps running
during the band search, moves no charge and VT holds at the buffer's output.
Op-amp tails from an rppd-fed NMOS diode (starts without the loop).} -100 -700 0 0 0.25 0.25 {}
T {control inverters (static)} -60 -120 0 0 0.3 0.3 {}
T {segment gate switches: PUk = PG when TRIMk = 1 (output side), PRk = PG when TRIMk = 0
(reference side); a deselected segment's gate is pulled to VDD. Static, so small.} -60 180 0 0 0.3 0.3 {}
T {reference leg: 36 + (15 - TRIM) units of 4u / 0.5u, cascoded into RREP (0.6 V)} 1140 780 0 0 0.3 0.3 {}
T {UP source: 36 + TRIM units of 7.5u / 0.5u, cascoded, drain IUP (to cp_sw)} 1840 740 0 0 0.3 0.3 {}
T {copy leg (twin of the UP source) into the NMOS wide-swing diode NREF;} 2540 740 0 0 0.3 0.3 {}
T {NMOS: wide-swing diode (gate NREF), DN sink 1:1, bleed 2/47} 2940 1300 0 0 0.3 0.3 {}
T {cascode gate biases, from PG (uncascoded legs, so they start with the OTA)} 3740 760 0 0 0.3 0.3 {}
T {OTA tails: rppd into an NMOS diode, ~10 uA} 4300 700 0 0 0.3 0.3 {}
T {OTA holding RREP at VMID: NMOS pair (CM 0.6 V), PMOS mirror, output PG} 4640 780 0 0 0.3 0.3 {}
T {dump buffer input: VT, or VMID during PRESET} 5160 760 0 0 0.3 0.3 {}
T {dump buffer: NMOS half (works for VIN >= ~0.45 V)} 5660 780 0 0 0.3 0.3 {}
T {dump buffer: PMOS half (works for VIN <= ~0.65 V)} 6000 700 0 0 0.3 0.3 {}
T {preset: DUMP onto VT} 6760 760 0 0 0.3 0.3 {}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -60 50 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} 140 50 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} 340 50 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 540 50 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} 740 50 0 0 {name=p7 lab=PRESET}
C {ipin.sym} 4600 1250 0 0 {name=p8 lab=VMID}
C {iopin.sym} 1720 1090 0 0 {name=p9 lab=RREP}
C {opin.sym} 2420 1090 0 0 {name=p10 lab=IUP}
C {opin.sym} 3320 1020 0 0 {name=p11 lab=IDN}
C {iopin.sym} 3600 1020 0 0 {name=p12 lab=VT}
C {opin.sym} 6640 990 0 0 {name=p13 lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT0P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MT0N
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=VSS}
N -60 50 -20 50 {lab=TRIM0}
N -20 0 -20 50 {lab=TRIM0}
N -20 50 -20 100 {lab=TRIM0}
N 20 30 20 50 {lab=T0B}
N 20 50 20 70 {lab=T0B}
N 20 50 80 50 {lab=T0B}
C {lab_pin.sym} 80 50 0 1 {name=l5 lab=T0B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT1P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT1N
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=VSS}
N 140 50 180 50 {lab=TRIM1}
N 180 0 180 50 {lab=TRIM1}
N 180 50 180 100 {lab=TRIM1}
N 220 30 220 50 {lab=T1B}
N 220 50 220 70 {lab=T1B}
N 220 50 280 50 {lab=T1B}
C {lab_pin.sym} 280 50 0 1 {name=l10 lab=T1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT2P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MT2N
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=VSS}
N 340 50 380 50 {lab=TRIM2}
N 380 0 380 50 {lab=TRIM2}
N 380 50 380 100 {lab=TRIM2}
N 420 30 420 50 {lab=T2B}
N 420 50 420 70 {lab=T2B}
N 420 50 480 50 {lab=T2B}
C {lab_pin.sym} 480 50 0 1 {name=l15 lab=T2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT3P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MT3N
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=VSS}
N 540 50 580 50 {lab=TRIM3}
N 580 0 580 50 {lab=TRIM3}
N 580 50 580 100 {lab=TRIM3}
N 620 30 620 50 {lab=T3B}
N 620 50 620 70 {lab=T3B}
N 620 50 680 50 {lab=T3B}
C {lab_pin.sym} 680 50 0 1 {name=l20 lab=T3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPRP
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MPRN
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l24 lab=VSS}
N 740 50 780 50 {lab=PRESET}
N 780 0 780 50 {lab=PRESET}
N 780 50 780 100 {lab=PRESET}
N 820 30 820 50 {lab=PRB}
N 820 50 820 70 {lab=PRB}
N 820 50 880 50 {lab=PRB}
C {lab_pin.sym} 880 50 0 1 {name=l25 lab=PRB}
T {MT0P..MT3N: static, minimum; MPRP, MPRN: drive the preset TG gates} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 270 0 0 {name=MGU0H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 110 240 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 110 270 0 1 {name=l27 lab=VDD}
N 110 300 110 330 {lab=PU0}
N 110 300 210 300 {lab=PU0}
C {lab_pin.sym} 210 300 0 1 {name=l28 lab=PU0}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 360 0 0 {name=MGU0N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 80 360 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 360 2 0 {name=MGU0P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 140 360 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 180 360 0 1 {name=l31 lab=T0B}
N 80 330 110 330 {lab=PU0}
N 110 330 140 330 {lab=PU0}
N 80 390 110 390 {lab=PG}
N 110 390 140 390 {lab=PG}
N 110 390 110 410 {lab=PG}
C {lab_pin.sym} 110 410 0 1 {name=l32 lab=PG}
N 40 360 40 315 {lab=TRIM0}
N 40 315 40 270 {lab=TRIM0}
N 40 270 70 270 {lab=TRIM0}
C {lab_pin.sym} 40 315 0 0 {name=l33 lab=TRIM0}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 270 0 0 {name=MGU1H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 360 240 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 360 270 0 1 {name=l35 lab=VDD}
N 360 300 360 330 {lab=PU1}
N 360 300 460 300 {lab=PU1}
C {lab_pin.sym} 460 300 0 1 {name=l36 lab=PU1}
C {sg13g2_pr/sg13_lv_nmos.sym} 310 360 0 0 {name=MGU1N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 330 360 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 360 2 0 {name=MGU1P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 390 360 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 430 360 0 1 {name=l39 lab=T1B}
N 330 330 360 330 {lab=PU1}
N 360 330 390 330 {lab=PU1}
N 330 390 360 390 {lab=PG}
N 360 390 390 390 {lab=PG}
N 360 390 360 410 {lab=PG}
C {lab_pin.sym} 360 410 0 1 {name=l40 lab=PG}
N 290 360 290 315 {lab=TRIM1}
N 290 315 290 270 {lab=TRIM1}
N 290 270 320 270 {lab=TRIM1}
C {lab_pin.sym} 290 315 0 0 {name=l41 lab=TRIM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 270 0 0 {name=MGU2H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 610 240 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 610 270 0 1 {name=l43 lab=VDD}
N 610 300 610 330 {lab=PU2}
N 610 300 710 300 {lab=PU2}
C {lab_pin.sym} 710 300 0 1 {name=l44 lab=PU2}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 360 0 0 {name=MGU2N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 360 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 360 2 0 {name=MGU2P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 640 360 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 680 360 0 1 {name=l47 lab=T2B}
N 580 330 610 330 {lab=PU2}
N 610 330 640 330 {lab=PU2}
N 580 390 610 390 {lab=PG}
N 610 390 640 390 {lab=PG}
N 610 390 610 410 {lab=PG}
C {lab_pin.sym} 610 410 0 1 {name=l48 lab=PG}
N 540 360 540 315 {lab=TRIM2}
N 540 315 540 270 {lab=TRIM2}
N 540 270 570 270 {lab=TRIM2}
C {lab_pin.sym} 540 315 0 0 {name=l49 lab=TRIM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 270 0 0 {name=MGU3H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 860 240 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 860 270 0 1 {name=l51 lab=VDD}
N 860 300 860 330 {lab=PU3}
N 860 300 960 300 {lab=PU3}
C {lab_pin.sym} 960 300 0 1 {name=l52 lab=PU3}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 360 0 0 {name=MGU3N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 830 360 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 360 2 0 {name=MGU3P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 890 360 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 930 360 0 1 {name=l55 lab=T3B}
N 830 330 860 330 {lab=PU3}
N 860 330 890 330 {lab=PU3}
N 830 390 860 390 {lab=PG}
N 860 390 890 390 {lab=PG}
N 860 390 860 410 {lab=PG}
C {lab_pin.sym} 860 410 0 1 {name=l56 lab=PG}
N 790 360 790 315 {lab=TRIM3}
N 790 315 790 270 {lab=TRIM3}
N 790 270 820 270 {lab=TRIM3}
C {lab_pin.sym} 790 315 0 0 {name=l57 lab=TRIM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 530 0 0 {name=MGR0H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 110 500 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 110 530 0 1 {name=l59 lab=VDD}
N 110 560 110 590 {lab=PR0}
N 110 560 210 560 {lab=PR0}
C {lab_pin.sym} 210 560 0 1 {name=l60 lab=PR0}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 620 0 0 {name=MGR0N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 80 620 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 620 2 0 {name=MGR0P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 140 620 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 180 620 0 1 {name=l63 lab=TRIM0}
N 80 590 110 590 {lab=PR0}
N 110 590 140 590 {lab=PR0}
N 80 650 110 650 {lab=PG}
N 110 650 140 650 {lab=PG}
N 110 650 110 670 {lab=PG}
C {lab_pin.sym} 110 670 0 1 {name=l64 lab=PG}
N 40 620 40 575 {lab=T0B}
N 40 575 40 530 {lab=T0B}
N 40 530 70 530 {lab=T0B}
C {lab_pin.sym} 40 575 0 0 {name=l65 lab=T0B}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 530 0 0 {name=MGR1H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 360 500 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 360 530 0 1 {name=l67 lab=VDD}
N 360 560 360 590 {lab=PR1}
N 360 560 460 560 {lab=PR1}
C {lab_pin.sym} 460 560 0 1 {name=l68 lab=PR1}
C {sg13g2_pr/sg13_lv_nmos.sym} 310 620 0 0 {name=MGR1N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 330 620 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 620 2 0 {name=MGR1P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 390 620 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 430 620 0 1 {name=l71 lab=TRIM1}
N 330 590 360 590 {lab=PR1}
N 360 590 390 590 {lab=PR1}
N 330 650 360 650 {lab=PG}
N 360 650 390 650 {lab=PG}
N 360 650 360 670 {lab=PG}
C {lab_pin.sym} 360 670 0 1 {name=l72 lab=PG}
N 290 620 290 575 {lab=T1B}
N 290 575 290 530 {lab=T1B}
N 290 530 320 530 {lab=T1B}
C {lab_pin.sym} 290 575 0 0 {name=l73 lab=T1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 530 0 0 {name=MGR2H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 610 500 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 610 530 0 1 {name=l75 lab=VDD}
N 610 560 610 590 {lab=PR2}
N 610 560 710 560 {lab=PR2}
C {lab_pin.sym} 710 560 0 1 {name=l76 lab=PR2}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=MGR2N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 620 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 620 2 0 {name=MGR2P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 640 620 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 680 620 0 1 {name=l79 lab=TRIM2}
N 580 590 610 590 {lab=PR2}
N 610 590 640 590 {lab=PR2}
N 580 650 610 650 {lab=PG}
N 610 650 640 650 {lab=PG}
N 610 650 610 670 {lab=PG}
C {lab_pin.sym} 610 670 0 1 {name=l80 lab=PG}
N 540 620 540 575 {lab=T2B}
N 540 575 540 530 {lab=T2B}
N 540 530 570 530 {lab=T2B}
C {lab_pin.sym} 540 575 0 0 {name=l81 lab=T2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 530 0 0 {name=MGR3H
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 860 500 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 860 530 0 1 {name=l83 lab=VDD}
N 860 560 860 590 {lab=PR3}
N 860 560 960 560 {lab=PR3}
C {lab_pin.sym} 960 560 0 1 {name=l84 lab=PR3}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 620 0 0 {name=MGR3N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 830 620 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 620 2 0 {name=MGR3P
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 890 620 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 930 620 0 1 {name=l87 lab=TRIM3}
N 830 590 860 590 {lab=PR3}
N 860 590 890 590 {lab=PR3}
N 830 650 860 650 {lab=PG}
N 860 650 890 650 {lab=PG}
N 860 650 860 670 {lab=PG}
C {lab_pin.sym} 860 670 0 1 {name=l88 lab=PG}
N 790 620 790 575 {lab=T3B}
N 790 575 790 530 {lab=T3B}
N 790 530 820 530 {lab=T3B}
C {lab_pin.sym} 790 575 0 0 {name=l89 lab=T3B}
T {MGUkN, MGUkP: gate TG, static (0.5u and 1u); MGUkH: segment off, gate to VDD (0.5u)} -60 700 0 0 0.2 0.2 {}
T {MGRkN, MGRkP, MGRkH: the same on the reference side} -60 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MR0
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=36}
C {lab_pin.sym} 1220 870 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l92 lab=PG}
N 1220 930 1220 960 {lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MR1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1320 870 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1320 900 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1280 900 0 0 {name=l95 lab=PR0}
N 1320 930 1320 960 {lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MR2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=2}
C {lab_pin.sym} 1420 870 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1420 900 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l98 lab=PR1}
N 1420 930 1420 960 {lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MR3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 1520 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1520 900 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=l101 lab=PR2}
N 1520 930 1520 960 {lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MR4
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=8}
C {lab_pin.sym} 1620 870 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l104 lab=PR3}
N 1620 930 1620 960 {lab=XR}
N 1220 960 1320 960 {lab=XR}
N 1320 960 1420 960 {lab=XR}
N 1420 960 1520 960 {lab=XR}
N 1520 960 1620 960 {lab=XR}
N 1620 960 1720 960 {lab=XR}
C {lab_pin.sym} 1220 960 0 0 {name=l105 lab=XR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 990 0 0 {name=MRC
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.25u
ng=1
m=13}
C {lab_pin.sym} 1680 990 0 0 {name=l106 lab=VPC}
C {lab_pin.sym} 1720 990 0 1 {name=l107 lab=VDD}
N 1720 1020 1720 1090 {lab=RREP}
T {MR0: fixed part, 36 units; 1.53 uA a unit at TRIM 7.5} 1140 1140 0 0 0.2 0.2 {}
T {MR1..MR4: segments 1, 2, 4, 8, on when TRIMk = 0} 1140 1156 0 0 0.2 0.2 {}
T {MRC: cascode at the UP cascode's density, so XR = XU} 1140 1172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=MU0
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=36}
C {lab_pin.sym} 1920 870 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1920 900 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1880 900 0 0 {name=l110 lab=PG}
N 1920 930 1920 960 {lab=XU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MU1
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l113 lab=PU0}
N 2020 930 2020 960 {lab=XU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MU2
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=2}
C {lab_pin.sym} 2120 870 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2120 900 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2080 900 0 0 {name=l116 lab=PU1}
N 2120 930 2120 960 {lab=XU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MU3
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 2220 870 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2220 900 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2180 900 0 0 {name=l119 lab=PU2}
N 2220 930 2220 960 {lab=XU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MU4
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=8}
C {lab_pin.sym} 2320 870 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 2320 900 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2280 900 0 0 {name=l122 lab=PU3}
N 2320 930 2320 960 {lab=XU}
N 1920 960 2020 960 {lab=XU}
N 2020 960 2120 960 {lab=XU}
N 2120 960 2220 960 {lab=XU}
N 2220 960 2320 960 {lab=XU}
N 2320 960 2420 960 {lab=XU}
C {lab_pin.sym} 1920 960 0 0 {name=l123 lab=XU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 990 0 0 {name=MUC
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.25u
ng=1
m=24}
C {lab_pin.sym} 2380 990 0 0 {name=l124 lab=VPCU}
C {lab_pin.sym} 2420 990 0 1 {name=l125 lab=VDD}
N 2420 1020 2420 1090 {lab=IUP}
T {MU0: fixed part, 36 units; 2.87 uA a unit, Vds ~0.08 V} 1840 1140 0 0 0.2 0.2 {}
T {MU1..MU4: segments 1, 2, 4, 8, on when TRIMk = 1} 1840 1156 0 0 0.2 0.2 {}
T {MUC: cascode, 192u/0.25u for ~0.08 V at 177 uA; gate VPCU (VPC, or VDD during PRESET)} 1840 1172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=MC0
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=36}
C {lab_pin.sym} 2620 870 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 2620 900 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2580 900 0 0 {name=l128 lab=PG}
N 2620 930 2620 960 {lab=XC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MC1
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2720 870 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2720 900 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2680 900 0 0 {name=l131 lab=PU0}
N 2720 930 2720 960 {lab=XC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MC2
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=2}
C {lab_pin.sym} 2820 870 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 2820 900 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l134 lab=PU1}
N 2820 930 2820 960 {lab=XC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MC3
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 2920 870 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2920 900 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 2880 900 0 0 {name=l137 lab=PU2}
N 2920 930 2920 960 {lab=XC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MC4
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=8}
C {lab_pin.sym} 3020 870 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 3020 900 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2980 900 0 0 {name=l140 lab=PU3}
N 3020 930 3020 960 {lab=XC}
N 2620 960 2720 960 {lab=XC}
N 2720 960 2820 960 {lab=XC}
N 2820 960 2920 960 {lab=XC}
N 2920 960 3020 960 {lab=XC}
N 3020 960 3120 960 {lab=XC}
C {lab_pin.sym} 2620 960 0 0 {name=l141 lab=XC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 990 0 0 {name=MCC
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.25u
ng=1
m=24}
C {lab_pin.sym} 3080 990 0 0 {name=l142 lab=VPC}
C {lab_pin.sym} 3120 990 0 1 {name=l143 lab=VDD}
T {MC0..MC4, MCC: twins of MU0..MU4, MUC} 2540 1260 0 0 0.2 0.2 {}
N 3120 1020 3120 1045 {lab=NREF}
N 3120 1045 3120 1070 {lab=NREF}
N 3040 1045 3120 1045 {lab=NREF}
N 3040 1045 3040 1190 {lab=NREF}
N 3040 1190 3080 1190 {lab=NREF}
C {lab_pin.sym} 3040 1045 0 0 {name=l144 lab=NREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1100 0 0 {name=MNRC
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.25u
ng=1
m=12}
C {lab_pin.sym} 3080 1100 0 0 {name=l145 lab=VNC}
C {lab_pin.sym} 3120 1100 0 1 {name=l146 lab=VSS}
N 3120 1130 3120 1145 {lab=NR}
N 3120 1145 3120 1160 {lab=NR}
C {lab_pin.sym} 3120 1145 0 1 {name=l147 lab=NR}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1190 0 0 {name=MNR
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=47}
C {lab_pin.sym} 3120 1190 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 3120 1220 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1100 0 0 {name=MNDC
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.25u
ng=1
m=12}
C {lab_pin.sym} 3280 1100 0 0 {name=l150 lab=VNCD}
C {lab_pin.sym} 3320 1100 0 1 {name=l151 lab=VSS}
N 3320 1070 3320 1020 {lab=IDN}
N 3320 1130 3320 1145 {lab=ND}
N 3320 1145 3320 1160 {lab=ND}
C {lab_pin.sym} 3320 1145 0 1 {name=l152 lab=ND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1190 0 0 {name=MND
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=47}
C {lab_pin.sym} 3280 1190 0 0 {name=l153 lab=NREF}
C {lab_pin.sym} 3320 1190 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 3320 1220 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1100 0 0 {name=MNBC
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 3480 1100 0 0 {name=l156 lab=VNCD}
C {lab_pin.sym} 3520 1100 0 1 {name=l157 lab=VSS}
N 3520 1070 3520 1020 {lab=VT}
N 3520 1020 3600 1020 {lab=VT}
N 3520 1130 3520 1145 {lab=NB}
N 3520 1145 3520 1160 {lab=NB}
C {lab_pin.sym} 3520 1145 0 1 {name=l158 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1190 0 0 {name=MNB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=2}
C {lab_pin.sym} 3480 1190 0 0 {name=l159 lab=NREF}
C {lab_pin.sym} 3520 1190 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 3520 1220 0 1 {name=l161 lab=VSS}
T {MNR: reference, 2.66 uA a unit, Vds ~0.08 V; MNRC: cascode of the diode} 2940 1330 0 0 0.2 0.2 {}
T {MND: DN sink, twin of MNR; MNDC: DN cascode, drain IDN (to cp_sw)} 2940 1346 0 0 0.2 0.2 {}
T {MNB: bleed, 2 units = 4.26% of Icp; MNBC: bleed cascode (density 1/2 of the others:} 2940 1362 0 0 0.2 0.2 {}
T {headroom is ample at VT >= 0.25 V); MNDC, MNBC gates VNCD (VNC, or VSS during PRESET)} 2940 1378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 900 0 0 {name=MS1
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 3820 870 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 3820 900 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3780 900 0 0 {name=l164 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1000 0 1 {name=MS2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 3820 1000 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 3820 1030 0 0 {name=l166 lab=VSS}
N 3820 930 3820 950 {lab=NS}
N 3820 950 3820 970 {lab=NS}
N 3820 950 3900 950 {lab=NS}
N 3900 950 3900 1000 {lab=NS}
N 3860 1000 3900 1000 {lab=NS}
N 3900 1000 3980 1000 {lab=NS}
C {lab_pin.sym} 3820 950 0 0 {name=l167 lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MS3
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 4020 1000 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 4020 1030 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 900 0 1 {name=MPV
model=sg13_lv_pmos
spiceprefix=X
w=3u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 4020 870 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 4020 900 0 0 {name=l171 lab=VDD}
N 4020 930 4020 950 {lab=VPC}
N 4020 950 4020 970 {lab=VPC}
N 4020 950 4080 950 {lab=VPC}
N 4080 950 4080 900 {lab=VPC}
N 4080 900 4060 900 {lab=VPC}
C {lab_pin.sym} 4020 950 0 0 {name=l172 lab=VPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MS4
model=sg13_lv_pmos
spiceprefix=X
w=7.5u
l=0.5u
ng=1
m=4}
C {lab_pin.sym} 4220 870 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 4220 900 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 4180 900 0 0 {name=l175 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=MNV
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 4220 1000 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 4220 1030 0 1 {name=l177 lab=VSS}
N 4220 930 4220 950 {lab=VNC}
N 4220 950 4220 970 {lab=VNC}
N 4220 950 4160 950 {lab=VNC}
N 4160 950 4160 1000 {lab=VNC}
N 4160 1000 4180 1000 {lab=VNC}
C {lab_pin.sym} 4220 950 0 1 {name=l178 lab=VNC}
T {MS1: ~11.5 uA bias leg; MS2: diode; MS3: sinks ~11.5 uA from the VPC diode} 3740 1080 0 0 0.2 0.2 {}
T {MPV: ~7x the cascode density: mirror Vds 0.13 V at tt} 3740 1096 0 0 0.2 0.2 {}
T {MS4: ~11.5 uA into the VNC diode; MNV: ~9x the NMOS cascode density:} 3740 1112 0 0 0.2 0.2 {}
T {mirror Vds 0.10 V at tt} 3740 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 900 0 0 {name=RTB
model=rppd
spiceprefix=X
w=0.5u
l=124u
m=1
b=0
body=VSS}
C {lab_pin.sym} 4420 870 0 1 {name=l179 lab=VDD}
N 4420 930 4420 950 {lab=TB}
N 4420 950 4420 970 {lab=TB}
N 4420 950 4360 950 {lab=TB}
N 4360 950 4360 1000 {lab=TB}
N 4360 1000 4380 1000 {lab=TB}
C {lab_pin.sym} 4420 950 0 1 {name=l180 lab=TB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1000 0 0 {name=MTB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4420 1000 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 4420 1030 0 1 {name=l182 lab=VSS}
T {RTB: (1.2 - 0.55) V / 65 kOhm = 10 uA} 4300 740 0 0 0.2 0.2 {}
T {MTB: tail reference diode, long for matching} 4300 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 900 0 1 {name=MA3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4720 870 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 4720 900 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 900 0 0 {name=MA4
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4880 870 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 4880 900 0 1 {name=l186 lab=VDD}
N 4760 900 4800 900 {lab=OA1}
N 4800 900 4840 900 {lab=OA1}
N 4720 930 4720 960 {lab=OA1}
N 4720 960 4720 990 {lab=OA1}
N 4720 960 4800 960 {lab=OA1}
N 4800 960 4800 900 {lab=OA1}
C {lab_pin.sym} 4720 960 0 0 {name=l187 lab=OA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1020 0 0 {name=MA1
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4680 1020 0 0 {name=l188 lab=RREP}
C {lab_pin.sym} 4720 1020 0 1 {name=l189 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1020 0 1 {name=MA2
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4920 1020 0 1 {name=l190 lab=VMID}
C {lab_pin.sym} 4880 1020 0 0 {name=l191 lab=VSS}
N 4880 930 4880 960 {lab=PG}
N 4880 960 4880 990 {lab=PG}
N 4880 960 4980 960 {lab=PG}
C {lab_pin.sym} 4980 960 0 1 {name=l192 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 4980 990 0 0 {name=CPG
model=cap_cmim
spiceprefix=X
w=20u
l=20u
m=1}
C {lab_pin.sym} 4980 1020 0 1 {name=l193 lab=VDD}
N 4720 1050 4720 1080 {lab=AT}
N 4880 1050 4880 1080 {lab=AT}
N 4720 1080 4800 1080 {lab=AT}
N 4800 1080 4880 1080 {lab=AT}
N 4800 1080 4800 1110 {lab=AT}
C {lab_pin.sym} 4800 1080 0 1 {name=l194 lab=AT}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1140 0 0 {name=MA5
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=1u
ng=1
m=1}
C {lab_pin.sym} 4760 1140 0 0 {name=l195 lab=TB}
C {lab_pin.sym} 4800 1140 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 4800 1170 0 1 {name=l197 lab=VSS}
T {MA5: tail 2.5 uA: gm ~60 uS, PG's ~5 pF gives ~20 MHz crossing} 4640 1200 0 0 0.2 0.2 {}
T {MA1: + input (RREP up -> PG up -> less current); MA2: - input} 4640 1216 0 0 0.2 0.2 {}
T {MA3, MA4: mirror load} 4640 1232 0 0 0.2 0.2 {}
T {CPG: 0.6 pF: margin on the OTA loop, and holds PG to VDD} 4640 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 910 0 0 {name=MIVN
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 5180 910 0 0 {name=l198 lab=PRB}
C {lab_pin.sym} 5220 910 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 910 2 0 {name=MIVP
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 5320 910 0 1 {name=l200 lab=PRESET}
C {lab_pin.sym} 5280 910 0 0 {name=l201 lab=VDD}
N 5220 880 5250 880 {lab=VIN}
N 5250 880 5280 880 {lab=VIN}
N 5220 940 5250 940 {lab=VT}
N 5250 940 5280 940 {lab=VT}
N 5250 940 5250 970 {lab=VT}
C {lab_pin.sym} 5250 970 0 1 {name=l202 lab=VT}
N 5250 880 5250 850 {lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 910 0 0 {name=MIMN
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 5380 910 0 0 {name=l203 lab=PRESET}
C {lab_pin.sym} 5420 910 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 910 2 0 {name=MIMP
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 5520 910 0 1 {name=l205 lab=PRB}
C {lab_pin.sym} 5480 910 0 0 {name=l206 lab=VDD}
N 5420 880 5450 880 {lab=VIN}
N 5450 880 5480 880 {lab=VIN}
N 5420 940 5450 940 {lab=VMID}
N 5450 940 5480 940 {lab=VMID}
N 5450 940 5450 970 {lab=VMID}
C {lab_pin.sym} 5450 970 0 1 {name=l207 lab=VMID}
N 5450 880 5450 850 {lab=VIN}
N 5250 850 5350 850 {lab=VIN}
N 5350 850 5450 850 {lab=VIN}
C {lab_pin.sym} 5350 850 0 1 {name=l208 lab=VIN}
T {MIVN, MIVP: input TG from VT (gates only behind it)} 5160 1010 0 0 0.2 0.2 {}
T {MIMN, MIMP: input TG from VMID, preset} 5160 1026 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 900 0 1 {name=MBP3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 5720 870 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 5720 900 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5860 900 0 0 {name=MBP4
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 5880 870 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 5880 900 0 1 {name=l212 lab=VDD}
N 5760 900 5800 900 {lab=BN1}
N 5800 900 5840 900 {lab=BN1}
N 5720 930 5720 960 {lab=BN1}
N 5720 960 5720 990 {lab=BN1}
N 5720 960 5800 960 {lab=BN1}
N 5800 960 5800 900 {lab=BN1}
C {lab_pin.sym} 5720 960 0 0 {name=l213 lab=BN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1020 0 0 {name=MBN1
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 5680 1020 0 0 {name=l214 lab=VIN}
C {lab_pin.sym} 5720 1020 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 1020 0 1 {name=MBN2
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 5880 1020 0 0 {name=l216 lab=VSS}
N 5880 930 5880 960 {lab=DUMP}
N 5880 960 5880 990 {lab=DUMP}
N 5880 960 5980 960 {lab=DUMP}
N 5980 960 5980 1020 {lab=DUMP}
N 5980 1020 5920 1020 {lab=DUMP}
C {lab_pin.sym} 5980 960 0 1 {name=l217 lab=DUMP}
N 5720 1050 5720 1080 {lab=BT}
N 5880 1050 5880 1080 {lab=BT}
N 5720 1080 5800 1080 {lab=BT}
N 5800 1080 5880 1080 {lab=BT}
N 5800 1080 5800 1110 {lab=BT}
C {lab_pin.sym} 5800 1080 0 1 {name=l218 lab=BT}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 1140 0 0 {name=MBN5
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=4}
C {lab_pin.sym} 5760 1140 0 0 {name=l219 lab=TB}
C {lab_pin.sym} 5800 1140 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 5800 1170 0 1 {name=l221 lab=VSS}
T {MBN5: tail 40 uA; MBN1: + input; MBN2: - input = output (unity gain)} 5660 1200 0 0 0.2 0.2 {}
T {MBP3, MBP4: mirror load} 5660 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 840 0 0 {name=MTP
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
C {lab_pin.sym} 6100 810 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 6100 840 0 1 {name=l223 lab=VDD}
N 6100 870 6100 900 {lab=TBP}
N 6100 900 6100 930 {lab=TBP}
N 6100 900 6040 900 {lab=TBP}
N 6040 900 6040 840 {lab=TBP}
N 6040 840 6060 840 {lab=TBP}
C {lab_pin.sym} 6100 900 0 1 {name=l224 lab=TBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 960 0 0 {name=MTN
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
C {lab_pin.sym} 6060 960 0 0 {name=l225 lab=TB}
C {lab_pin.sym} 6100 960 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 6100 990 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6280 840 0 0 {name=MBP5
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=4}
C {lab_pin.sym} 6300 810 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 6300 840 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 6260 840 0 0 {name=l230 lab=TBP}
N 6300 870 6300 900 {lab=BPT}
N 6220 900 6300 900 {lab=BPT}
N 6300 900 6380 900 {lab=BPT}
C {lab_pin.sym} 6300 900 0 1 {name=l231 lab=BPT}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 930 0 0 {name=MBP1
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 6180 930 0 0 {name=l232 lab=VIN}
C {lab_pin.sym} 6220 930 0 1 {name=l233 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 930 0 1 {name=MBP2
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.25u
ng=1
m=1}
C {lab_pin.sym} 6380 930 0 0 {name=l234 lab=VDD}
N 6380 960 6380 990 {lab=DUMP}
N 6380 990 6380 1020 {lab=DUMP}
N 6380 990 6460 990 {lab=DUMP}
N 6460 990 6460 930 {lab=DUMP}
N 6460 930 6420 930 {lab=DUMP}
N 6460 990 6560 990 {lab=DUMP}
N 6560 990 6640 990 {lab=DUMP}
C {sg13g2_pr/cap_cmim.sym} 6560 1020 0 0 {name=CDUMP
model=cap_cmim
spiceprefix=X
w=36.5u
l=36.5u
m=1}
C {lab_pin.sym} 6560 1050 0 1 {name=l235 lab=VSS}
T {CDUMP: 2 pF: dominant pole, and the charge for a pulse} 6500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 1050 0 1 {name=MBN3
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 6220 1050 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 6220 1080 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 1050 0 0 {name=MBN4
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 6380 1050 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 6380 1080 0 1 {name=l239 lab=VSS}
N 6220 960 6220 990 {lab=BP1}
N 6220 990 6220 1020 {lab=BP1}
N 6220 990 6300 990 {lab=BP1}
N 6300 990 6300 1050 {lab=BP1}
N 6260 1050 6300 1050 {lab=BP1}
N 6300 1050 6340 1050 {lab=BP1}
C {lab_pin.sym} 6220 990 0 0 {name=l240 lab=BP1}
T {MTN: 10 uA into the PMOS tail diode; MTP: PMOS tail reference diode} 6000 1120 0 0 0.2 0.2 {}
T {MBP5: tail 40 uA; MBP1: + input; MBP2: - input = output} 6000 1136 0 0 0.2 0.2 {}
T {MBN3, MBN4: mirror load} 6000 1152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 910 0 0 {name=MPSN
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 6780 910 0 0 {name=l241 lab=PRESET}
C {lab_pin.sym} 6820 910 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 910 2 0 {name=MPSP
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.13u
ng=4
m=1}
C {lab_pin.sym} 6920 910 0 1 {name=l243 lab=PRB}
C {lab_pin.sym} 6880 910 0 0 {name=l244 lab=VDD}
N 6820 880 6850 880 {lab=VT}
N 6850 880 6880 880 {lab=VT}
N 6820 940 6850 940 {lab=DUMP}
N 6850 940 6880 940 {lab=DUMP}
N 6850 880 6850 850 {lab=VT}
C {lab_pin.sym} 6850 850 0 1 {name=l245 lab=VT}
N 6850 940 6850 970 {lab=DUMP}
C {lab_pin.sym} 6850 970 0 1 {name=l246 lab=DUMP}
T {MPSN: ~100 Ohm: buffer current into C1, C2; MPSP: PMOS half of the preset TG} 6760 1010 0 0 0.2 0.2 {}
T {PRESET: the pump's cascode gates} 3740 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1300 0 0 {name=MCUN
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1300 0 0 {name=MCUP
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1300 0 0 {name=MCUH
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 3780 1300 0 0 {name=l250 lab=PRB}
C {lab_pin.sym} 3820 1300 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 3880 1300 0 0 {name=l252 lab=PRESET}
C {lab_pin.sym} 3920 1300 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 3980 1300 0 0 {name=l254 lab=PRB}
C {lab_pin.sym} 4020 1300 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 4020 1250 0 1 {name=l256 lab=VDD}
N 4020 1270 4020 1250 {lab=VDD}
N 3820 1270 3820 1250 {lab=VPC}
N 3920 1270 3920 1250 {lab=VPC}
N 3820 1250 3920 1250 {lab=VPC}
C {lab_pin.sym} 3820 1250 0 0 {name=l257 lab=VPC}
N 3820 1330 3820 1350 {lab=VPCU}
N 3920 1330 3920 1350 {lab=VPCU}
N 4020 1330 4020 1350 {lab=VPCU}
N 3820 1350 3920 1350 {lab=VPCU}
N 3920 1350 4020 1350 {lab=VPCU}
C {lab_pin.sym} 3820 1350 0 0 {name=l258 lab=VPCU}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1480 0 0 {name=MCDN
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1480 0 0 {name=MCDP
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1480 0 0 {name=MCDL
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 3780 1480 0 0 {name=l260 lab=PRB}
C {lab_pin.sym} 3820 1480 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 3880 1480 0 0 {name=l262 lab=PRESET}
C {lab_pin.sym} 3920 1480 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 3980 1480 0 0 {name=l264 lab=PRESET}
C {lab_pin.sym} 4020 1480 0 1 {name=l265 lab=VSS}
N 3820 1450 3820 1430 {lab=VNC}
N 3920 1450 3920 1430 {lab=VNC}
N 3820 1430 3920 1430 {lab=VNC}
C {lab_pin.sym} 3820 1430 0 0 {name=l266 lab=VNC}
N 3820 1510 3820 1530 {lab=VNCD}
N 3920 1510 3920 1530 {lab=VNCD}
N 3820 1530 3920 1530 {lab=VNCD}
N 3920 1530 4020 1530 {lab=VNCD}
N 4020 1450 4020 1430 {lab=VNCD}
N 4020 1430 4060 1430 {lab=VNCD}
N 4060 1430 4060 1530 {lab=VNCD}
N 4020 1530 4060 1530 {lab=VNCD}
C {lab_pin.sym} 3820 1530 0 0 {name=l267 lab=VNCD}
C {lab_pin.sym} 4020 1510 0 1 {name=l268 lab=VSS}
T {MCUN, MCUP: TG from VPC to MUC's gate; MCUH: VPCU to VDD in PRESET, turning the UP source off.} 3740 1560 0 0 0.2 0.2 {}
T {MCDN, MCDP: TG from VNC to MNDC's and MNBC's gates; MCDL: VNCD to VSS in PRESET, turning the DN} 3740 1576 0 0 0.2 0.2 {}
T {sink and the bleed off. TGs wide (16u, 32u): the cascode gates stay tied to VPC and VNC through} 3740 1592 0 0 0.2 0.2 {}
T {each pulse (the pump's slope on its filter within 0.3% of cascodes wired to VPC, VNC). The} 3740 1608 0 0 0.2 0.2 {}
T {reference loop (PG, VPC, VNC) keeps running, so Icp is there when PRESET falls. Pulls: static, small.} 3740 1624 0 0 0.2 0.2 {}
