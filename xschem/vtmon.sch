v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtmon: VT window monitor, four clocked comparators read by the logic at CLK (the reference).
HI = VT above 0.83 V, CHI = above 0.75 V, CLO = below 0.45 V, LO = below 0.37 V (at VDD = 1.2 V;
the ladder is on VDD, so every threshold is a fixed fraction of it, as the pump's window is).
Each comparator is a StrongARM latch that evaluates while CLK is high and resets while it is low,
followed by an SR latch that holds the decision from shortly after CLK's rise to the next rise.
HI and CHI compare above mid-rail, where an NMOS pair has drive at ss_cold (Vth ~0.55 V);
CLO and LO below it, with a PMOS pair, for the same reason. Each comparator takes VT through its
own filter (50 kOhm, 0.49 pF, like its tap's cap), so its clocked kick stays off the pump's node
and off the other comparators.} -560 -420 0 0 0.25 0.25 {}
T {threshold ladder (rppd, 10 uA)} -600 -40 0 0 0.3 0.3 {}
T {HI: NMOS StrongARM, inverters, NOR latch} 100 -60 0 0 0.3 0.3 {}
T {CHI: NMOS StrongARM, inverters, NOR latch} 100 640 0 0 0.3 0.3 {}
T {CLO: PMOS StrongARM, inverters, NAND latch} 100 1340 0 0 0.3 0.3 {}
T {LO: PMOS StrongARM, inverters, NAND latch} 100 2040 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 720 0 0 {name=p3 lab=VT}
C {ipin.sym} -300 1350 0 0 {name=p4 lab=CLK}
C {opin.sym} 960 210 0 0 {name=p5 lab=HI}
C {opin.sym} 960 910 0 0 {name=p6 lab=CHI}
C {opin.sym} 960 1520 0 0 {name=p7 lab=CLO}
C {opin.sym} 960 2220 0 0 {name=p8 lab=LO}
N -700 720 -640 720 {lab=VT}
C {lab_pin.sym} -640 720 0 1 {name=l0 lab=VT}
C {lab_pin.sym} -500 700 0 0 {name=lv1a lab=VT}
C {sg13g2_pr/rppd.sym} -500 730 0 0 {name=RI1
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N -500 760 -500 775 {lab=VTH}
N -500 775 -420 775 {lab=VTH}
C {lab_pin.sym} -500 775 0 0 {name=lv1b lab=VTH}
C {sg13g2_pr/cap_cmim.sym} -420 805 0 0 {name=CI1
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 835 0 1 {name=lv1c lab=VSS}
C {lab_pin.sym} -500 840 0 0 {name=lv2a lab=VT}
C {sg13g2_pr/rppd.sym} -500 870 0 0 {name=RI2
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N -500 900 -500 915 {lab=VTK}
N -500 915 -420 915 {lab=VTK}
C {lab_pin.sym} -500 915 0 0 {name=lv2b lab=VTK}
C {sg13g2_pr/cap_cmim.sym} -420 945 0 0 {name=CI2
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 975 0 1 {name=lv2c lab=VSS}
C {lab_pin.sym} -500 980 0 0 {name=lv3a lab=VT}
C {sg13g2_pr/rppd.sym} -500 1010 0 0 {name=RI3
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N -500 1040 -500 1055 {lab=VTG}
N -500 1055 -420 1055 {lab=VTG}
C {lab_pin.sym} -500 1055 0 0 {name=lv3b lab=VTG}
C {sg13g2_pr/cap_cmim.sym} -420 1085 0 0 {name=CI3
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 1115 0 1 {name=lv3c lab=VSS}
C {lab_pin.sym} -500 1120 0 0 {name=lv4a lab=VT}
C {sg13g2_pr/rppd.sym} -500 1150 0 0 {name=RI4
model=rppd
spiceprefix=X
w=0.5u
l=97u
m=1
b=0
body=VSS}
N -500 1180 -500 1195 {lab=VTL}
N -500 1195 -420 1195 {lab=VTL}
C {lab_pin.sym} -500 1195 0 0 {name=lv4b lab=VTL}
C {sg13g2_pr/cap_cmim.sym} -420 1225 0 0 {name=CI4
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 1255 0 1 {name=lv4c lab=VSS}
T {RI1..RI4, CI1..CI4: each comparator's own input filter, 50 kOhm and 0.49 pF,} -760 640 0 0 0.2 0.2 {}
T {the tap's cap: a comparator's kick then lands alike on both its inputs, and not} -760 656 0 0 0.2 0.2 {}
T {on VT (12 mV pp on 1 pF through 9 kOhm with the inputs on VT, hand run at tt)} -760 672 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 70 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/rppd.sym} -500 100 0 0 {name=RL5
model=rppd
spiceprefix=X
w=0.5u
l=71.74u
m=1
b=0
body=VSS}
T {RL5, RL1: 37 kOhm (37 of 120 parts)} -760 90 0 0 0.2 0.2 {}
N -500 130 -500 160 {lab=THI}
N -500 160 -500 190 {lab=THI}
N -500 160 -420 160 {lab=THI}
C {lab_pin.sym} -500 160 0 0 {name=l2 lab=THI}
C {sg13g2_pr/cap_cmim.sym} -420 190 0 0 {name=CT4
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
T {CT1..CT4: 0.49 pF each hold the taps against} -380 170 0 0 0.2 0.2 {}
T {the comparators' kick: without them every} -380 186 0 0 0.2 0.2 {}
T {threshold fell between 0.50 and 0.70 V; 50 x} -380 202 0 0 0.2 0.2 {}
T {larger gave the same thresholds (hand runs, tt)} -380 218 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 220 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/rppd.sym} -500 220 0 0 {name=RL4
model=rppd
spiceprefix=X
w=0.5u
l=15.3u
m=1
b=0
body=VSS}
T {RL4, RL2: 8 kOhm (8 parts: 80 mV at 1.2 V)} -760 210 0 0 0.2 0.2 {}
N -500 250 -500 280 {lab=TCHI}
N -500 280 -500 310 {lab=TCHI}
N -500 280 -420 280 {lab=TCHI}
C {lab_pin.sym} -500 280 0 0 {name=l4 lab=TCHI}
C {sg13g2_pr/cap_cmim.sym} -420 310 0 0 {name=CT3
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 340 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/rppd.sym} -500 340 0 0 {name=RL3
model=rppd
spiceprefix=X
w=0.5u
l=58.11u
m=1
b=0
body=VSS}
T {RL3: 30 kOhm (0.45 to 0.75 V)} -760 330 0 0 0.2 0.2 {}
N -500 370 -500 400 {lab=TCLO}
N -500 400 -500 430 {lab=TCLO}
N -500 400 -420 400 {lab=TCLO}
C {lab_pin.sym} -500 400 0 0 {name=l6 lab=TCLO}
C {sg13g2_pr/cap_cmim.sym} -420 430 0 0 {name=CT2
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 460 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/rppd.sym} -500 460 0 0 {name=RL2
model=rppd
spiceprefix=X
w=0.5u
l=15.3u
m=1
b=0
body=VSS}
N -500 490 -500 520 {lab=TLO}
N -500 520 -500 550 {lab=TLO}
N -500 520 -420 520 {lab=TLO}
C {lab_pin.sym} -500 520 0 0 {name=l8 lab=TLO}
C {sg13g2_pr/cap_cmim.sym} -420 550 0 0 {name=CT1
model=cap_cmim
spiceprefix=X
w=18u
l=18u
m=1}
C {lab_pin.sym} -420 580 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/rppd.sym} -500 580 0 0 {name=RL1
model=rppd
spiceprefix=X
w=0.5u
l=71.74u
m=1
b=0
body=VSS}
C {lab_pin.sym} -500 610 0 0 {name=l10 lab=VSS}
N -300 1350 -220 1350 {lab=CLK}
N -220 1300 -220 1350 {lab=CLK}
N -220 1350 -220 1400 {lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1300 0 0 {name=MCK1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1400 0 0 {name=MCK2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
T {MCK1, MCK2: CLKB for the two PMOS comparators} -300 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 1270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -180 1300 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -180 1430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -180 1400 0 1 {name=l14 lab=VSS}
N -180 1330 -180 1350 {lab=CLKB}
N -180 1350 -180 1370 {lab=CLKB}
C {lab_pin.sym} -180 1350 0 1 {name=l15 lab=CLKB}
T {MHT: tail 2u, clocked} 320 380 0 0 0.2 0.2 {}
T {MHI1, MHI2: input pair 2u/0.26u (longer L for matching)} 100 440 0 0 0.2 0.2 {}
T {MHN, MHP: cross-coupled latch 1u; MHR1..4 reset all four nodes to VDD} 100 456 0 0 0.2 0.2 {}
T {MHIA, MHIB: inverters between the StrongARM and the latch: in reset their output is 0 whatever} 100 472 0 0 0.2 0.2 {}
T {the latch holds, so HON and HOP see the same load every cycle (a NAND latch on them made the} 100 488 0 0 0.2 0.2 {}
T {load follow the last decision: 32 mV of hysteresis, hand run at tt); MHL*: NOR SR latch} 100 504 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=MHP1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 200 60 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 180 0 0 {name=MHN1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 180 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 300 0 0 {name=MHI1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 160 300 0 0 {name=l23 lab=VTH}
C {lab_pin.sym} 200 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 1 {name=MHP2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 400 60 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 180 0 1 {name=MHN2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 180 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 1 {name=MHI2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 440 300 0 1 {name=l28 lab=THI}
C {lab_pin.sym} 400 300 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 390 0 0 {name=MHT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 260 390 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 300 420 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 300 390 0 1 {name=l32 lab=VSS}
N 200 90 200 135 {lab=HON}
N 200 135 200 150 {lab=HON}
N 200 135 440 135 {lab=HON}
N 440 60 440 135 {lab=HON}
N 440 135 440 180 {lab=HON}
C {lab_pin.sym} 200 135 0 0 {name=l33 lab=HON}
N 400 90 400 105 {lab=HOP}
N 400 105 400 150 {lab=HOP}
N 160 105 400 105 {lab=HOP}
N 160 60 160 105 {lab=HOP}
N 160 105 160 180 {lab=HOP}
C {lab_pin.sym} 400 105 0 1 {name=l34 lab=HOP}
N 200 210 200 240 {lab=HP}
N 200 240 200 270 {lab=HP}
C {lab_pin.sym} 200 240 0 0 {name=l35 lab=HP}
N 400 210 400 240 {lab=HQ}
N 400 240 400 270 {lab=HQ}
C {lab_pin.sym} 400 240 0 1 {name=l36 lab=HQ}
N 200 330 200 360 {lab=HT}
N 200 360 300 360 {lab=HT}
N 300 360 400 360 {lab=HT}
N 400 360 400 330 {lab=HT}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=MHR1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 100 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 60 70 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 60 100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 60 130 0 1 {name=l40 lab=HON}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 200 0 0 {name=MHR2
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 200 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 60 170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 60 200 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 60 230 0 1 {name=l44 lab=HOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 300 0 0 {name=MHR3
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 300 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 60 270 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 60 300 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 60 330 0 1 {name=l48 lab=HP}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 400 0 0 {name=MHR4
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 400 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 60 370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 60 400 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 60 430 0 1 {name=l52 lab=HQ}
T {CHI: as HI, with TCHI} 320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 760 0 0 {name=MKP1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 730 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 200 760 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 880 0 0 {name=MKN1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 880 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1000 0 0 {name=MKI1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 160 1000 0 0 {name=l123 lab=VTK}
C {lab_pin.sym} 200 1000 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 760 0 1 {name=MKP2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 730 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 400 760 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 1 {name=MKN2
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 880 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 1 {name=MKI2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 440 1000 0 1 {name=l128 lab=TCHI}
C {lab_pin.sym} 400 1000 0 0 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1090 0 0 {name=MKT
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 260 1090 0 0 {name=l130 lab=CLK}
C {lab_pin.sym} 300 1120 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 300 1090 0 1 {name=l132 lab=VSS}
N 200 790 200 835 {lab=KON}
N 200 835 200 850 {lab=KON}
N 200 835 440 835 {lab=KON}
N 440 760 440 835 {lab=KON}
N 440 835 440 880 {lab=KON}
C {lab_pin.sym} 200 835 0 0 {name=l133 lab=KON}
N 400 790 400 805 {lab=KOP}
N 400 805 400 850 {lab=KOP}
N 160 805 400 805 {lab=KOP}
N 160 760 160 805 {lab=KOP}
N 160 805 160 880 {lab=KOP}
C {lab_pin.sym} 400 805 0 1 {name=l134 lab=KOP}
N 200 910 200 940 {lab=KP}
N 200 940 200 970 {lab=KP}
C {lab_pin.sym} 200 940 0 0 {name=l135 lab=KP}
N 400 910 400 940 {lab=KQ}
N 400 940 400 970 {lab=KQ}
C {lab_pin.sym} 400 940 0 1 {name=l136 lab=KQ}
N 200 1030 200 1060 {lab=KT}
N 200 1060 300 1060 {lab=KT}
N 300 1060 400 1060 {lab=KT}
N 400 1060 400 1030 {lab=KT}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 800 0 0 {name=MKR1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 800 0 0 {name=l137 lab=CLK}
C {lab_pin.sym} 60 770 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 60 800 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 60 830 0 1 {name=l140 lab=KON}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 900 0 0 {name=MKR2
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 900 0 0 {name=l141 lab=CLK}
C {lab_pin.sym} 60 870 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 60 900 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 60 930 0 1 {name=l144 lab=KOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1000 0 0 {name=MKR3
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1000 0 0 {name=l145 lab=CLK}
C {lab_pin.sym} 60 970 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 60 1000 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 60 1030 0 1 {name=l148 lab=KP}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1100 0 0 {name=MKR4
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 20 1100 0 0 {name=l149 lab=CLK}
C {lab_pin.sym} 60 1070 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 60 1100 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 60 1130 0 1 {name=l152 lab=KQ}
T {CLO: MGT: PMOS tail 4u on CLKB; MGI1, MGI2: pair 4u/0.26u (PMOS, so twice the NMOS width)} 100 1200 0 0 0.2 0.2 {}
T {MGP, MGN: latch 2u/0.5u; MGR1..4: reset all four nodes to VSS; MGIA, MGIB: inverters to a} 100 1216 0 0 0.2 0.2 {}
T {NAND SR latch (MGL*), for the reason given at HI (a NOR latch on the outputs read 0/1 over} 100 1232 0 0 0.2 0.2 {}
T {6 mV near CLO's threshold at ff_cold, bench monitors)} 100 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1430 0 0 {name=MGT
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 260 1430 0 0 {name=l220 lab=CLKB}
C {lab_pin.sym} 300 1400 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 300 1430 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1520 0 0 {name=MGI1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 160 1520 0 0 {name=l223 lab=VTG}
C {lab_pin.sym} 200 1520 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1520 0 1 {name=MGI2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 440 1520 0 1 {name=l225 lab=TCLO}
C {lab_pin.sym} 400 1520 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1640 0 0 {name=MGP1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 1640 0 1 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1640 0 1 {name=MGP2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 1640 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1760 0 0 {name=MGN1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 1790 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 200 1760 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 1 {name=MGN2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 400 1760 0 0 {name=l232 lab=VSS}
N 300 1460 300 1475 {lab=GT}
N 200 1475 300 1475 {lab=GT}
N 300 1475 400 1475 {lab=GT}
N 200 1475 200 1490 {lab=GT}
N 400 1475 400 1490 {lab=GT}
N 200 1550 200 1580 {lab=GP}
N 200 1580 200 1610 {lab=GP}
C {lab_pin.sym} 200 1580 0 0 {name=l233 lab=GP}
N 400 1550 400 1580 {lab=GQ}
N 400 1580 400 1610 {lab=GQ}
C {lab_pin.sym} 400 1580 0 1 {name=l234 lab=GQ}
N 200 1670 200 1715 {lab=GON}
N 200 1715 200 1730 {lab=GON}
N 200 1715 440 1715 {lab=GON}
N 440 1640 440 1715 {lab=GON}
N 440 1715 440 1760 {lab=GON}
C {lab_pin.sym} 200 1715 0 0 {name=l235 lab=GON}
N 400 1670 400 1685 {lab=GOP}
N 400 1685 400 1730 {lab=GOP}
N 160 1685 400 1685 {lab=GOP}
N 160 1640 160 1685 {lab=GOP}
N 160 1685 160 1760 {lab=GOP}
C {lab_pin.sym} 400 1685 0 1 {name=l236 lab=GOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1500 0 0 {name=MGR1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 1470 0 1 {name=l237 lab=GON}
C {lab_pin.sym} 20 1500 0 0 {name=l238 lab=CLKB}
C {lab_pin.sym} 60 1530 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 60 1500 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1600 0 0 {name=MGR2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 1570 0 1 {name=l241 lab=GOP}
C {lab_pin.sym} 20 1600 0 0 {name=l242 lab=CLKB}
C {lab_pin.sym} 60 1630 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 60 1600 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1700 0 0 {name=MGR3
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 1670 0 1 {name=l245 lab=GP}
C {lab_pin.sym} 20 1700 0 0 {name=l246 lab=CLKB}
C {lab_pin.sym} 60 1730 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 60 1700 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1800 0 0 {name=MGR4
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 1770 0 1 {name=l249 lab=GQ}
C {lab_pin.sym} 20 1800 0 0 {name=l250 lab=CLKB}
C {lab_pin.sym} 60 1830 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 60 1800 0 1 {name=l252 lab=VSS}
T {LO: as CLO, with TLO} 320 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2130 0 0 {name=MLT
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 260 2130 0 0 {name=l320 lab=CLKB}
C {lab_pin.sym} 300 2100 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 300 2130 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2220 0 0 {name=MLI1
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 160 2220 0 0 {name=l323 lab=VTL}
C {lab_pin.sym} 200 2220 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2220 0 1 {name=MLI2
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.26u
ng=1
m=1}
C {lab_pin.sym} 440 2220 0 1 {name=l325 lab=TLO}
C {lab_pin.sym} 400 2220 0 0 {name=l326 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2340 0 0 {name=MLP1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 2340 0 1 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 1 {name=MLP2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 2340 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2460 0 0 {name=MLN1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 200 2490 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 200 2460 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2460 0 1 {name=MLN2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 400 2490 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 400 2460 0 0 {name=l332 lab=VSS}
N 300 2160 300 2175 {lab=LT}
N 200 2175 300 2175 {lab=LT}
N 300 2175 400 2175 {lab=LT}
N 200 2175 200 2190 {lab=LT}
N 400 2175 400 2190 {lab=LT}
N 200 2250 200 2280 {lab=LP}
N 200 2280 200 2310 {lab=LP}
C {lab_pin.sym} 200 2280 0 0 {name=l333 lab=LP}
N 400 2250 400 2280 {lab=LQ}
N 400 2280 400 2310 {lab=LQ}
C {lab_pin.sym} 400 2280 0 1 {name=l334 lab=LQ}
N 200 2370 200 2415 {lab=LON}
N 200 2415 200 2430 {lab=LON}
N 200 2415 440 2415 {lab=LON}
N 440 2340 440 2415 {lab=LON}
N 440 2415 440 2460 {lab=LON}
C {lab_pin.sym} 200 2415 0 0 {name=l335 lab=LON}
N 400 2370 400 2385 {lab=LOP}
N 400 2385 400 2430 {lab=LOP}
N 160 2385 400 2385 {lab=LOP}
N 160 2340 160 2385 {lab=LOP}
N 160 2385 160 2460 {lab=LOP}
C {lab_pin.sym} 400 2385 0 1 {name=l336 lab=LOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2200 0 0 {name=MLR1
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 2170 0 1 {name=l337 lab=LON}
C {lab_pin.sym} 20 2200 0 0 {name=l338 lab=CLKB}
C {lab_pin.sym} 60 2230 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 60 2200 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2300 0 0 {name=MLR2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 2270 0 1 {name=l341 lab=LOP}
C {lab_pin.sym} 20 2300 0 0 {name=l342 lab=CLKB}
C {lab_pin.sym} 60 2330 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 60 2300 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2400 0 0 {name=MLR3
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 2370 0 1 {name=l345 lab=LP}
C {lab_pin.sym} 20 2400 0 0 {name=l346 lab=CLKB}
C {lab_pin.sym} 60 2430 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 60 2400 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2500 0 0 {name=MLR4
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 60 2470 0 1 {name=l349 lab=LQ}
C {lab_pin.sym} 20 2500 0 0 {name=l350 lab=CLKB}
C {lab_pin.sym} 60 2530 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 60 2500 0 1 {name=l352 lab=VSS}
N 440 135 540 135 {lab=HON}
N 540 60 540 135 {lab=HON}
N 540 135 540 160 {lab=HON}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MHIA1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 580 60 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MHIA2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 190 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l56 lab=VSS}
N 580 90 580 110 {lab=HONB}
N 580 110 580 130 {lab=HONB}
C {lab_pin.sym} 580 110 0 1 {name=l57 lab=HONB}
N 540 260 540 310 {lab=HOP}
N 540 310 540 360 {lab=HOP}
C {lab_pin.sym} 540 310 0 0 {name=l58 lab=HOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 260 0 0 {name=MHIB1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 580 260 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 360 0 0 {name=MHIB2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 390 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 580 360 0 1 {name=l62 lab=VSS}
N 580 290 580 310 {lab=HOPB}
N 580 310 580 330 {lab=HOPB}
C {lab_pin.sym} 580 310 0 1 {name=l63 lab=HOPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 60 0 0 {name=MHLA
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 60 0 0 {name=l64 lab=HOPB}
C {lab_pin.sym} 780 30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 60 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 150 0 0 {name=MHLB
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 150 0 0 {name=l67 lab=HQB}
C {lab_pin.sym} 780 150 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 270 0 0 {name=MHLC
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 270 0 0 {name=l69 lab=HOPB}
C {lab_pin.sym} 780 300 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 780 270 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 270 0 0 {name=MHLD
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 270 0 0 {name=l72 lab=HQB}
C {lab_pin.sym} 880 300 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 880 270 0 1 {name=l74 lab=VSS}
N 780 90 780 120 {lab=HLX}
N 780 180 780 210 {lab=HI}
N 780 210 780 240 {lab=HI}
N 780 210 880 210 {lab=HI}
N 880 210 880 240 {lab=HI}
N 880 210 960 210 {lab=HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=MHLE
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 400 0 0 {name=l75 lab=HONB}
C {lab_pin.sym} 780 370 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 780 400 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 490 0 0 {name=MHLF
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 490 0 0 {name=l78 lab=HI}
C {lab_pin.sym} 780 490 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 610 0 0 {name=MHLG
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 610 0 0 {name=l80 lab=HONB}
C {lab_pin.sym} 780 640 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 780 610 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 610 0 0 {name=MHLH
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 610 0 0 {name=l83 lab=HI}
C {lab_pin.sym} 880 640 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 880 610 0 1 {name=l85 lab=VSS}
N 780 430 780 460 {lab=HLY}
N 780 520 780 550 {lab=HQB}
N 780 550 780 580 {lab=HQB}
N 780 550 880 550 {lab=HQB}
N 880 550 880 580 {lab=HQB}
N 880 550 920 550 {lab=HQB}
C {lab_pin.sym} 920 550 0 1 {name=l86 lab=HQB}
N 440 835 540 835 {lab=KON}
N 540 760 540 835 {lab=KON}
N 540 835 540 860 {lab=KON}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 760 0 0 {name=MKIA1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 730 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 580 760 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 860 0 0 {name=MKIA2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 890 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 580 860 0 1 {name=l156 lab=VSS}
N 580 790 580 810 {lab=KONB}
N 580 810 580 830 {lab=KONB}
C {lab_pin.sym} 580 810 0 1 {name=l157 lab=KONB}
N 540 960 540 1010 {lab=KOP}
N 540 1010 540 1060 {lab=KOP}
C {lab_pin.sym} 540 1010 0 0 {name=l158 lab=KOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 960 0 0 {name=MKIB1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 930 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 580 960 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1060 0 0 {name=MKIB2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 1090 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 580 1060 0 1 {name=l162 lab=VSS}
N 580 990 580 1010 {lab=KOPB}
N 580 1010 580 1030 {lab=KOPB}
C {lab_pin.sym} 580 1010 0 1 {name=l163 lab=KOPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 760 0 0 {name=MKLA
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 760 0 0 {name=l164 lab=KOPB}
C {lab_pin.sym} 780 730 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 780 760 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 850 0 0 {name=MKLB
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 850 0 0 {name=l167 lab=KQB}
C {lab_pin.sym} 780 850 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 970 0 0 {name=MKLC
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 970 0 0 {name=l169 lab=KOPB}
C {lab_pin.sym} 780 1000 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 780 970 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 970 0 0 {name=MKLD
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 970 0 0 {name=l172 lab=KQB}
C {lab_pin.sym} 880 1000 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 880 970 0 1 {name=l174 lab=VSS}
N 780 790 780 820 {lab=KLX}
N 780 880 780 910 {lab=CHI}
N 780 910 780 940 {lab=CHI}
N 780 910 880 910 {lab=CHI}
N 880 910 880 940 {lab=CHI}
N 880 910 960 910 {lab=CHI}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1100 0 0 {name=MKLE
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1100 0 0 {name=l175 lab=KONB}
C {lab_pin.sym} 780 1070 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 780 1100 0 1 {name=l177 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1190 0 0 {name=MKLF
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1190 0 0 {name=l178 lab=CHI}
C {lab_pin.sym} 780 1190 0 1 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1310 0 0 {name=MKLG
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1310 0 0 {name=l180 lab=KONB}
C {lab_pin.sym} 780 1340 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 780 1310 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1310 0 0 {name=MKLH
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 1310 0 0 {name=l183 lab=CHI}
C {lab_pin.sym} 880 1340 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 880 1310 0 1 {name=l185 lab=VSS}
N 780 1130 780 1160 {lab=KLY}
N 780 1220 780 1250 {lab=KQB}
N 780 1250 780 1280 {lab=KQB}
N 780 1250 880 1250 {lab=KQB}
N 880 1250 880 1280 {lab=KQB}
N 880 1250 920 1250 {lab=KQB}
C {lab_pin.sym} 920 1250 0 1 {name=l186 lab=KQB}
N 440 1715 540 1715 {lab=GON}
N 540 1665 540 1715 {lab=GON}
N 540 1715 540 1765 {lab=GON}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1665 0 0 {name=MGIA1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 1635 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 580 1665 0 1 {name=l401 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1765 0 0 {name=MGIA2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 1795 0 1 {name=l402 lab=VSS}
C {lab_pin.sym} 580 1765 0 1 {name=l403 lab=VSS}
N 580 1695 580 1715 {lab=GONB}
N 580 1715 580 1735 {lab=GONB}
C {lab_pin.sym} 580 1715 0 1 {name=l404 lab=GONB}
N 540 1865 540 1915 {lab=GOP}
N 540 1915 540 1965 {lab=GOP}
C {lab_pin.sym} 540 1915 0 0 {name=l405 lab=GOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1865 0 0 {name=MGIB1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 1835 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 580 1865 0 1 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1965 0 0 {name=MGIB2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 1995 0 1 {name=l408 lab=VSS}
C {lab_pin.sym} 580 1965 0 1 {name=l409 lab=VSS}
N 580 1895 580 1915 {lab=GOPB}
N 580 1915 580 1935 {lab=GOPB}
C {lab_pin.sym} 580 1915 0 1 {name=l410 lab=GOPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1460 0 0 {name=MGLA
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1460 0 0 {name=l411 lab=GONB}
C {lab_pin.sym} 780 1430 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 780 1460 0 1 {name=l413 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1460 0 0 {name=MGLB
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 1460 0 0 {name=l414 lab=GQB}
C {lab_pin.sym} 880 1430 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 880 1460 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1580 0 0 {name=MGLC
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1580 0 0 {name=l417 lab=GQB}
C {lab_pin.sym} 780 1580 0 1 {name=l418 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1670 0 0 {name=MGLD
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1670 0 0 {name=l419 lab=GONB}
C {lab_pin.sym} 780 1700 0 1 {name=l420 lab=VSS}
C {lab_pin.sym} 780 1670 0 1 {name=l421 lab=VSS}
N 780 1490 780 1520 {lab=CLO}
N 780 1520 780 1550 {lab=CLO}
N 780 1520 880 1520 {lab=CLO}
N 880 1490 880 1520 {lab=CLO}
N 880 1520 960 1520 {lab=CLO}
N 780 1610 780 1640 {lab=GLX}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1800 0 0 {name=MGLE
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1800 0 0 {name=l422 lab=GOPB}
C {lab_pin.sym} 780 1770 0 1 {name=l423 lab=VDD}
C {lab_pin.sym} 780 1800 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1800 0 0 {name=MGLF
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 1800 0 0 {name=l425 lab=CLO}
C {lab_pin.sym} 880 1770 0 1 {name=l426 lab=VDD}
C {lab_pin.sym} 880 1800 0 1 {name=l427 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1920 0 0 {name=MGLG
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 1920 0 0 {name=l428 lab=CLO}
C {lab_pin.sym} 780 1920 0 1 {name=l429 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2010 0 0 {name=MGLH
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2010 0 0 {name=l430 lab=GOPB}
C {lab_pin.sym} 780 2040 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 780 2010 0 1 {name=l432 lab=VSS}
N 780 1830 780 1860 {lab=GQB}
N 780 1860 780 1890 {lab=GQB}
N 780 1860 880 1860 {lab=GQB}
N 880 1830 880 1860 {lab=GQB}
N 880 1860 920 1860 {lab=GQB}
C {lab_pin.sym} 920 1860 0 1 {name=l433 lab=GQB}
N 780 1950 780 1980 {lab=GLY}
N 440 2415 540 2415 {lab=LON}
N 540 2365 540 2415 {lab=LON}
N 540 2415 540 2465 {lab=LON}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2365 0 0 {name=MLIA1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 2335 0 1 {name=l500 lab=VDD}
C {lab_pin.sym} 580 2365 0 1 {name=l501 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2465 0 0 {name=MLIA2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 2495 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 580 2465 0 1 {name=l503 lab=VSS}
N 580 2395 580 2415 {lab=LONB}
N 580 2415 580 2435 {lab=LONB}
C {lab_pin.sym} 580 2415 0 1 {name=l504 lab=LONB}
N 540 2565 540 2615 {lab=LOP}
N 540 2615 540 2665 {lab=LOP}
C {lab_pin.sym} 540 2615 0 0 {name=l505 lab=LOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2565 0 0 {name=MLIB1
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 2535 0 1 {name=l506 lab=VDD}
C {lab_pin.sym} 580 2565 0 1 {name=l507 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2665 0 0 {name=MLIB2
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 580 2695 0 1 {name=l508 lab=VSS}
C {lab_pin.sym} 580 2665 0 1 {name=l509 lab=VSS}
N 580 2595 580 2615 {lab=LOPB}
N 580 2615 580 2635 {lab=LOPB}
C {lab_pin.sym} 580 2615 0 1 {name=l510 lab=LOPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2160 0 0 {name=MLLA
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2160 0 0 {name=l511 lab=LONB}
C {lab_pin.sym} 780 2130 0 1 {name=l512 lab=VDD}
C {lab_pin.sym} 780 2160 0 1 {name=l513 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2160 0 0 {name=MLLB
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 2160 0 0 {name=l514 lab=LQB}
C {lab_pin.sym} 880 2130 0 1 {name=l515 lab=VDD}
C {lab_pin.sym} 880 2160 0 1 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2280 0 0 {name=MLLC
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2280 0 0 {name=l517 lab=LQB}
C {lab_pin.sym} 780 2280 0 1 {name=l518 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2370 0 0 {name=MLLD
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2370 0 0 {name=l519 lab=LONB}
C {lab_pin.sym} 780 2400 0 1 {name=l520 lab=VSS}
C {lab_pin.sym} 780 2370 0 1 {name=l521 lab=VSS}
N 780 2190 780 2220 {lab=LO}
N 780 2220 780 2250 {lab=LO}
N 780 2220 880 2220 {lab=LO}
N 880 2190 880 2220 {lab=LO}
N 880 2220 960 2220 {lab=LO}
N 780 2310 780 2340 {lab=LLX}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2500 0 0 {name=MLLE
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2500 0 0 {name=l522 lab=LOPB}
C {lab_pin.sym} 780 2470 0 1 {name=l523 lab=VDD}
C {lab_pin.sym} 780 2500 0 1 {name=l524 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2500 0 0 {name=MLLF
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 840 2500 0 0 {name=l525 lab=LO}
C {lab_pin.sym} 880 2470 0 1 {name=l526 lab=VDD}
C {lab_pin.sym} 880 2500 0 1 {name=l527 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2620 0 0 {name=MLLG
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2620 0 0 {name=l528 lab=LO}
C {lab_pin.sym} 780 2620 0 1 {name=l529 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2710 0 0 {name=MLLH
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 2710 0 0 {name=l530 lab=LOPB}
C {lab_pin.sym} 780 2740 0 1 {name=l531 lab=VSS}
C {lab_pin.sym} 780 2710 0 1 {name=l532 lab=VSS}
N 780 2530 780 2560 {lab=LQB}
N 780 2560 780 2590 {lab=LQB}
N 780 2560 880 2560 {lab=LQB}
N 880 2530 880 2560 {lab=LQB}
N 880 2560 920 2560 {lab=LQB}
C {lab_pin.sym} 920 2560 0 1 {name=l533 lab=LQB}
N 780 2650 780 2680 {lab=LLY}
