v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: precharged phase-frequency detector. DOWN resets UP and UP resets DOWN in one event.
Principle after "A design of PLL for low jitter and fast locking time" (Oh, Kim, Woo, Sung), section 2,
second proposal: a precharged node per input is armed while the input is low and fires only at its
rising edge, and the other output, delayed, resets the output, so the range is -2 pi to +2 pi. Reset
delay after "Design of phase frequency detector with a novel delay unit" (Jiang, Huang, Ye), section
2.2: a minimum reset pulse set by a 3-bit code; here the code switches load (DLY0..2 gate NMOS switches
to 1, 2 and 4 unit MIM capacitors on each delay node), so no gate is in series inside the reset loop.
Per side (UP above, DN below, its twin): EU is precharged while REF is low; REF's rise with EU high
discharges SU through MUS1-3 (one gate from the edge). FU = not SU clears EU once SU is set, and the
keeper gated by FU holds SU until reset. DLXU = not SU rises into the switched load (the code's ramp).
The one event (middle): RSTN = NAND(DLXU, DLXD), two stacks with the inputs in both orders, falls when
both delayed outputs are up; it resets SU and SD through twin pull-ups, and the same edge cuts both
edge pulses (MUS3, MDS3), so both outputs fall together and UP less DN is the phase difference
whatever the delay. Blind time: EU is cleared only while RSTN is high and only from REF delayed by two
inverters (RFD), so an edge that comes during the reset stays armed and sets SU when RSTN rises.
Outputs: each side's VT switch turns on one inverter before its DUMP switch turns off: UPB (PMOS VT
switch) two inverters from SU, UP (PMOS DUMP switch) three; DN (NMOS VT switch) three from SD, DNB
(NMOS DUMP switch) four. The drivers are sized for cp_sw's switch gates (~40 fF a PMOS gate).
MIM units: top plate (TopMetal1, the symbol's first pin) on VSS, the switched node on the bottom plate.
All sg13_lv, l = 0.13u unless marked; VDD 1.2 V; default code DLY = 011; 72 MOS.} -200 -1420 0 0 0.22 0.22 {}
T {UP half (REF)} 0 -800 0 0 0.5 0.5 {}
T {the one reset event: RSTN = NAND(DLXU, DLXD)} 2280 -290 0 0 0.35 0.35 {}
T {DN half (DIV), twin of the UP half} 0 200 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=DLY2}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=DLY1}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=DLY0}
C {iopin.sym} -200 -140 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=VSS}
T {reset-delay code, default 011} -260 -340 0 0 0.2 0.2 {}
T {MRAP 1u / MRAN 0.5u: RFA = not REF, small: little load on REF
MRBP 2u / MRBN 1u: RFD = REF delayed ~ as FU after REF; drives the 3u clear gate} 0 -560 0 0 0.18 0.18 {}
C {ipin.sym} 20 -660 0 0 {name=p1 lab=REF}
N 20 -660 80 -660 {lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MRAP model=sg13_lv_pmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -620 0 0 {name=MRAN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 80 -700 80 -660 {lab=REF}
N 80 -660 80 -620 {lab=REF}
N 120 -670 120 -660 {lab=RFA}
N 120 -660 120 -650 {lab=RFA}
N 120 -660 180 -660 {lab=RFA}
N 180 -660 230 -660 {lab=RFA}
C {lab_pin.sym} 180 -660 0 1 {name=l1 lab=RFA}
C {lab_pin.sym} 120 -730 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -700 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -620 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 -590 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -700 0 0 {name=MRBP model=sg13_lv_pmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -620 0 0 {name=MRBN model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
N 230 -700 230 -660 {lab=RFA}
N 230 -660 230 -620 {lab=RFA}
N 270 -670 270 -660 {lab=RFD}
N 270 -660 270 -650 {lab=RFD}
N 270 -660 330 -660 {lab=RFD}
C {lab_pin.sym} 330 -660 0 1 {name=l6 lab=RFD}
C {lab_pin.sym} 270 -730 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 270 -700 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 270 -620 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 270 -590 0 1 {name=l10 lab=VSS}
T {MEUP 0.5u: precharge while REF is low (5 ns: small)
MEUC 3u: clear when SU is set; the lagging side's clear well on before RSTN falls
MEUR 2u: no clear during reset (a late edge waits, armed); 2u, not 3u, lightens RSTN
MEUN 3u: clear and keep only while RFD is high: a new edge's clear waits two inverters
MEUK 0.3u: keeps EU low while RFD stays high (leakage at 125 C)
MEUIP 0.3u / MEUIN 0.3u: EUB for the keeper, off at REF's edge, so no race} 380 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -700 0 0 {name=MEUP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 -700 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 470 -730 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 470 -700 0 1 {name=l13 lab=VDD}
N 470 -670 470 -660 {lab=EU}
N 470 -660 470 -630 {lab=EU}
N 470 -660 620 -660 {lab=EU}
N 620 -660 620 -590 {lab=EU}
N 620 -660 720 -660 {lab=EU}
C {lab_pin.sym} 620 -660 0 1 {name=l14 lab=EU}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -600 0 0 {name=MEUC model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 -600 0 0 {name=l15 lab=FU}
C {lab_pin.sym} 470 -600 0 1 {name=l16 lab=VSS}
N 470 -570 470 -560 {lab=EU1}
N 470 -560 470 -550 {lab=EU1}
C {lab_pin.sym} 470 -560 0 1 {name=l17 lab=EU1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -520 0 0 {name=MEUR model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 -520 0 0 {name=l18 lab=RSTN}
C {lab_pin.sym} 470 -520 0 1 {name=l19 lab=VSS}
N 470 -490 470 -480 {lab=EUS}
N 470 -480 470 -470 {lab=EUS}
N 470 -480 540 -480 {lab=EUS}
N 540 -480 620 -480 {lab=EUS}
N 620 -480 620 -530 {lab=EUS}
C {lab_pin.sym} 540 -480 0 1 {name=l20 lab=EUS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -440 0 0 {name=MEUN model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 -440 0 0 {name=l21 lab=RFD}
C {lab_pin.sym} 470 -440 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 470 -410 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=MEUK model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 580 -560 0 0 {name=l24 lab=EUB}
C {lab_pin.sym} 620 -560 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -700 0 0 {name=MEUIP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -620 0 0 {name=MEUIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
N 720 -700 720 -660 {lab=EU}
N 720 -660 720 -620 {lab=EU}
N 760 -670 760 -660 {lab=EUB}
N 760 -660 760 -650 {lab=EUB}
N 760 -660 820 -660 {lab=EUB}
C {lab_pin.sym} 820 -660 0 1 {name=l26 lab=EUB}
C {lab_pin.sym} 760 -730 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 760 -700 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 760 -620 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 760 -590 0 1 {name=l30 lab=VSS}
T {MUR 3.5u: reset, twin of MDR: both sides on one edge; 3.5u for a short reset pulse
MUS1 4u: REF's edge at the top: one gate from REF to SU
MUS2 4u: armed (EU high): the edge pulse
MUS3 3u: RSTN cuts the pulse as it resets: no set/reset fight
MFUP 2u / MFUN 1u: FU = not SU, fast: clears EU, drives the keeper
MUKP 0.5u: keeper, idle side strong: the DC solution starts idle
MUKN 0.15u l=0.75u: keeper, weak: MUR wins at reset (l=0.5u: UP on at DC at ff_hot)} 940 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MUR model=sg13_lv_pmos spiceprefix=X w=3.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 -700 0 0 {name=l31 lab=RSTN}
C {lab_pin.sym} 1020 -730 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 -700 0 1 {name=l33 lab=VDD}
N 1020 -670 1020 -660 {lab=SU}
N 1020 -660 1020 -630 {lab=SU}
N 1020 -660 1080 -660 {lab=SU}
N 1080 -660 1130 -660 {lab=SU}
C {lab_pin.sym} 1080 -660 0 1 {name=l34 lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MUS1 model=sg13_lv_nmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 -600 0 0 {name=l35 lab=REF}
C {lab_pin.sym} 1020 -600 0 1 {name=l36 lab=VSS}
N 1020 -570 1020 -560 {lab=SU1}
N 1020 -560 1020 -550 {lab=SU1}
C {lab_pin.sym} 1020 -560 0 1 {name=l37 lab=SU1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=MUS2 model=sg13_lv_nmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 -520 0 0 {name=l38 lab=EU}
C {lab_pin.sym} 1020 -520 0 1 {name=l39 lab=VSS}
N 1020 -490 1020 -480 {lab=SU2}
N 1020 -480 1020 -470 {lab=SU2}
C {lab_pin.sym} 1020 -480 0 1 {name=l40 lab=SU2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -440 0 0 {name=MUS3 model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 -440 0 0 {name=l41 lab=RSTN}
C {lab_pin.sym} 1020 -440 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1020 -410 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -700 0 0 {name=MFUP model=sg13_lv_pmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -620 0 0 {name=MFUN model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
N 1130 -700 1130 -660 {lab=SU}
N 1130 -660 1130 -620 {lab=SU}
N 1170 -670 1170 -660 {lab=FU}
N 1170 -660 1170 -650 {lab=FU}
N 1170 -660 1220 -660 {lab=FU}
N 1220 -660 1280 -660 {lab=FU}
C {lab_pin.sym} 1220 -660 0 1 {name=l44 lab=FU}
C {lab_pin.sym} 1170 -730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1170 -700 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1170 -620 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1170 -590 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MUKP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -620 0 0 {name=MUKN model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.75u ng=1 m=1}
N 1280 -700 1280 -660 {lab=FU}
N 1280 -660 1280 -620 {lab=FU}
N 1320 -670 1320 -660 {lab=SU}
N 1320 -660 1320 -650 {lab=SU}
N 1320 -660 1380 -660 {lab=SU}
C {lab_pin.sym} 1380 -660 0 1 {name=l49 lab=SU}
C {lab_pin.sym} 1320 -730 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1320 -700 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1320 -620 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 -590 0 1 {name=l53 lab=VSS}
T {MU1P 6u / MU1N 3u: UPI drives UPB's driver and UPJ (fan-out ~4); a weaker UPI bent the UP-side gain (1.22 Icp at 2u)
MU2P 6u / MU2N 3u: UPJ drives UP's driver (fan-out 4)
MUOP 16u ng=4 / MUON 8u ng=2: UP, ~40 fF of cp_sw's 27u PMOS gate
MUQP 10u ng=2 / MUQN 4u: UPB, same load as UP, smaller driver: its slower fall turns the VT switch on
more gently and loads UPI less (UP-side charge slope 1.13 -> 1.02 Icp at tt, bench detpump)} 1420 -560 0 0 0.18 0.18 {}
C {lab_pin.sym} 1440 -660 0 0 {name=l54 lab=SU}
N 1440 -660 1480 -660 {lab=SU}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MU1P model=sg13_lv_pmos spiceprefix=X w=6.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -620 0 0 {name=MU1N model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
N 1480 -700 1480 -660 {lab=SU}
N 1480 -660 1480 -620 {lab=SU}
N 1520 -670 1520 -660 {lab=UPI}
N 1520 -660 1520 -650 {lab=UPI}
N 1520 -660 1570 -660 {lab=UPI}
N 1570 -660 1630 -660 {lab=UPI}
C {lab_pin.sym} 1570 -660 0 1 {name=l55 lab=UPI}
C {lab_pin.sym} 1520 -730 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1520 -700 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1520 -620 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1520 -590 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -700 0 0 {name=MU2P model=sg13_lv_pmos spiceprefix=X w=6.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -620 0 0 {name=MU2N model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
N 1630 -700 1630 -660 {lab=UPI}
N 1630 -660 1630 -620 {lab=UPI}
N 1670 -670 1670 -660 {lab=UPJ}
N 1670 -660 1670 -650 {lab=UPJ}
N 1670 -660 1720 -660 {lab=UPJ}
N 1720 -660 1780 -660 {lab=UPJ}
C {lab_pin.sym} 1720 -660 0 1 {name=l60 lab=UPJ}
C {lab_pin.sym} 1670 -730 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1670 -700 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1670 -620 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1670 -590 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MUOP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -620 0 0 {name=MUON model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
N 1780 -700 1780 -660 {lab=UPJ}
N 1780 -660 1780 -620 {lab=UPJ}
N 1820 -670 1820 -660 {lab=UP}
N 1820 -660 1820 -650 {lab=UP}
N 1820 -660 1880 -660 {lab=UP}
C {opin.sym} 1880 -660 0 0 {name=p6 lab=UP}
C {lab_pin.sym} 1820 -730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1820 -700 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 -620 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 -590 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2090 -660 0 0 {name=l69 lab=UPI}
N 2090 -660 2130 -660 {lab=UPI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -700 0 0 {name=MUQP model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -620 0 0 {name=MUQN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
N 2130 -700 2130 -660 {lab=UPI}
N 2130 -660 2130 -620 {lab=UPI}
N 2170 -670 2170 -660 {lab=UPB}
N 2170 -660 2170 -650 {lab=UPB}
N 2170 -660 2230 -660 {lab=UPB}
C {opin.sym} 2230 -660 0 0 {name=p7 lab=UPB}
C {lab_pin.sym} 2170 -730 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2170 -700 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2170 -620 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2170 -590 0 1 {name=l73 lab=VSS}
T {MULP 4u: pull-up, the ramp's current: sets the delay with the load
MULN 1.5u: pull-down, releases RSTN after the reset (2u: no DC solution at ss_cold)
MUW0..2 0.4u: code bits 0, 1, 2 add 1, 2, 4 units; pass the ramp's rising low half
CU0..2 cap_cmim 1.15u x 1.15u, m = 1, 2, 4: one unit ~2 fF, the smallest MIM (1.3 um2)} 2280 -420 0 0 0.18 0.18 {}
C {lab_pin.sym} 2290 -660 0 0 {name=l74 lab=SU}
N 2290 -660 2330 -660 {lab=SU}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -700 0 0 {name=MULP model=sg13_lv_pmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -620 0 0 {name=MULN model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 2330 -700 2330 -660 {lab=SU}
N 2330 -660 2330 -620 {lab=SU}
N 2370 -670 2370 -660 {lab=DLXU}
N 2370 -660 2370 -650 {lab=DLXU}
N 2370 -660 2500 -660 {lab=DLXU}
N 2500 -660 2650 -660 {lab=DLXU}
N 2650 -660 2800 -660 {lab=DLXU}
N 2800 -660 2860 -660 {lab=DLXU}
C {lab_pin.sym} 2860 -660 0 1 {name=l75 lab=DLXU}
C {lab_pin.sym} 2370 -730 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2370 -700 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2370 -620 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2370 -590 0 1 {name=l79 lab=VSS}
N 2500 -660 2500 -590 {lab=DLXU}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -560 0 0 {name=MUW0 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2460 -560 0 0 {name=l80 lab=DLY0}
C {lab_pin.sym} 2500 -560 0 1 {name=l81 lab=VSS}
N 2500 -530 2500 -520 {lab=CU0}
N 2500 -520 2500 -510 {lab=CU0}
C {lab_pin.sym} 2500 -520 0 1 {name=l82 lab=CU0}
C {sg13g2_pr/cap_cmim.sym} 2500 -480 2 0 {name=CU0 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=1}
C {lab_pin.sym} 2500 -450 0 1 {name=l83 lab=VSS}
N 2650 -660 2650 -590 {lab=DLXU}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -560 0 0 {name=MUW1 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2610 -560 0 0 {name=l84 lab=DLY1}
C {lab_pin.sym} 2650 -560 0 1 {name=l85 lab=VSS}
N 2650 -530 2650 -520 {lab=CU1}
N 2650 -520 2650 -510 {lab=CU1}
C {lab_pin.sym} 2650 -520 0 1 {name=l86 lab=CU1}
C {sg13g2_pr/cap_cmim.sym} 2650 -480 2 0 {name=CU1 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=2}
C {lab_pin.sym} 2650 -450 0 1 {name=l87 lab=VSS}
N 2800 -660 2800 -590 {lab=DLXU}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -560 0 0 {name=MUW2 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2760 -560 0 0 {name=l88 lab=DLY2}
C {lab_pin.sym} 2800 -560 0 1 {name=l89 lab=VSS}
N 2800 -530 2800 -520 {lab=CU2}
N 2800 -520 2800 -510 {lab=CU2}
C {lab_pin.sym} 2800 -520 0 1 {name=l90 lab=CU2}
C {sg13g2_pr/cap_cmim.sym} 2800 -480 2 0 {name=CU2 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=4}
C {lab_pin.sym} 2800 -450 0 1 {name=l91 lab=VSS}
T {MRPU, MRPD 3u: release when either delay node falls; 3u: a kept edge sets its side only once
RSTN is up (4u: no DC solution by gmin at ss_cold)
MRNU, MRND 2u: stack 1, DLXU on top; MRNU2, MRND2 2u: stack 2, the order swapped, so the NAND's
delay is the same whichever delay node rises last (one stack alone bent the charge slope near zero)} 2280 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MRPU model=sg13_lv_pmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2380 -200 0 0 {name=l92 lab=DLXU}
C {lab_pin.sym} 2420 -230 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2420 -200 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -200 0 0 {name=MRPD model=sg13_lv_pmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2530 -200 0 0 {name=l95 lab=DLXD}
C {lab_pin.sym} 2570 -230 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2570 -200 0 1 {name=l97 lab=VDD}
N 2420 -170 2420 -140 {lab=RSTN}
N 2420 -140 2420 -110 {lab=RSTN}
N 2420 -140 2570 -140 {lab=RSTN}
N 2570 -170 2570 -140 {lab=RSTN}
N 2570 -140 2570 -110 {lab=RSTN}
N 2570 -140 2640 -140 {lab=RSTN}
C {lab_pin.sym} 2640 -140 0 1 {name=l98 lab=RSTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MRNU model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2380 -80 0 0 {name=l99 lab=DLXU}
C {lab_pin.sym} 2420 -80 0 1 {name=l100 lab=VSS}
N 2420 -50 2420 -40 {lab=RSTS}
N 2420 -40 2420 -30 {lab=RSTS}
C {lab_pin.sym} 2420 -40 0 1 {name=l101 lab=RSTS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MRND model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2380 0 0 0 {name=l102 lab=DLXD}
C {lab_pin.sym} 2420 0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 30 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -80 0 0 {name=MRNU2 model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2530 -80 0 0 {name=l105 lab=DLXD}
C {lab_pin.sym} 2570 -80 0 1 {name=l106 lab=VSS}
N 2570 -50 2570 -40 {lab=RSTT}
N 2570 -40 2570 -30 {lab=RSTT}
C {lab_pin.sym} 2570 -40 0 1 {name=l107 lab=RSTT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=MRND2 model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2530 0 0 0 {name=l108 lab=DLXU}
C {lab_pin.sym} 2570 0 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2570 30 0 1 {name=l110 lab=VSS}
T {MVAP 1u / MVAN 0.5u: DVA = not DIV, twin of RFA
MVBP 2u / MVBN 1u: DVD = DIV delayed, twin of RFD} 0 440 0 0 0.18 0.18 {}
C {ipin.sym} 20 340 0 0 {name=p2 lab=DIV}
N 20 340 80 340 {lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MVAP model=sg13_lv_pmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MVAN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 80 300 80 340 {lab=DIV}
N 80 340 80 380 {lab=DIV}
N 120 330 120 340 {lab=DVA}
N 120 340 120 350 {lab=DVA}
N 120 340 180 340 {lab=DVA}
N 180 340 230 340 {lab=DVA}
C {lab_pin.sym} 180 340 0 1 {name=l111 lab=DVA}
C {lab_pin.sym} 120 270 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 120 380 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 120 410 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MVBP model=sg13_lv_pmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 380 0 0 {name=MVBN model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
N 230 300 230 340 {lab=DVA}
N 230 340 230 380 {lab=DVA}
N 270 330 270 340 {lab=DVD}
N 270 340 270 350 {lab=DVD}
N 270 340 330 340 {lab=DVD}
C {lab_pin.sym} 330 340 0 1 {name=l116 lab=DVD}
C {lab_pin.sym} 270 270 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 270 300 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 270 380 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 270 410 0 1 {name=l120 lab=VSS}
T {MEDP 0.5u, MEDC 3u, MEDR 2u, MEDN 3u, MEDK 0.3u,
MEDIP 0.3u / MEDIN 0.3u: twins of the UP half's arm node} 380 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MEDP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 300 0 0 {name=l121 lab=DIV}
C {lab_pin.sym} 470 270 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 470 300 0 1 {name=l123 lab=VDD}
N 470 330 470 340 {lab=ED}
N 470 340 470 370 {lab=ED}
N 470 340 620 340 {lab=ED}
N 620 340 620 410 {lab=ED}
N 620 340 720 340 {lab=ED}
C {lab_pin.sym} 620 340 0 1 {name=l124 lab=ED}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MEDC model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 400 0 0 {name=l125 lab=FD}
C {lab_pin.sym} 470 400 0 1 {name=l126 lab=VSS}
N 470 430 470 440 {lab=ED1}
N 470 440 470 450 {lab=ED1}
C {lab_pin.sym} 470 440 0 1 {name=l127 lab=ED1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 480 0 0 {name=MEDR model=sg13_lv_nmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 480 0 0 {name=l128 lab=RSTN}
C {lab_pin.sym} 470 480 0 1 {name=l129 lab=VSS}
N 470 510 470 520 {lab=EDS}
N 470 520 470 530 {lab=EDS}
N 470 520 540 520 {lab=EDS}
N 540 520 620 520 {lab=EDS}
N 620 520 620 470 {lab=EDS}
C {lab_pin.sym} 540 520 0 1 {name=l130 lab=EDS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 560 0 0 {name=MEDN model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 430 560 0 0 {name=l131 lab=DVD}
C {lab_pin.sym} 470 560 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 470 590 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MEDK model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 580 440 0 0 {name=l134 lab=EDB}
C {lab_pin.sym} 620 440 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 300 0 0 {name=MEDIP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 380 0 0 {name=MEDIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
N 720 300 720 340 {lab=ED}
N 720 340 720 380 {lab=ED}
N 760 330 760 340 {lab=EDB}
N 760 340 760 350 {lab=EDB}
N 760 340 820 340 {lab=EDB}
C {lab_pin.sym} 820 340 0 1 {name=l136 lab=EDB}
C {lab_pin.sym} 760 270 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 760 300 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 760 380 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 760 410 0 1 {name=l140 lab=VSS}
T {MDR 3.5u, MDS1 4u, MDS2 4u, MDS3 3u, MFDP 2u / MFDN 1u,
MDKP 0.5u / MDKN 0.15u l=0.75u: twins of the UP half's storage node} 940 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MDR model=sg13_lv_pmos spiceprefix=X w=3.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l141 lab=RSTN}
C {lab_pin.sym} 1020 270 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1020 300 0 1 {name=l143 lab=VDD}
N 1020 330 1020 340 {lab=SD}
N 1020 340 1020 370 {lab=SD}
N 1020 340 1080 340 {lab=SD}
N 1080 340 1130 340 {lab=SD}
C {lab_pin.sym} 1080 340 0 1 {name=l144 lab=SD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MDS1 model=sg13_lv_nmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 400 0 0 {name=l145 lab=DIV}
C {lab_pin.sym} 1020 400 0 1 {name=l146 lab=VSS}
N 1020 430 1020 440 {lab=SD1}
N 1020 440 1020 450 {lab=SD1}
C {lab_pin.sym} 1020 440 0 1 {name=l147 lab=SD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MDS2 model=sg13_lv_nmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 480 0 0 {name=l148 lab=ED}
C {lab_pin.sym} 1020 480 0 1 {name=l149 lab=VSS}
N 1020 510 1020 520 {lab=SD2}
N 1020 520 1020 530 {lab=SD2}
C {lab_pin.sym} 1020 520 0 1 {name=l150 lab=SD2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=MDS3 model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
C {lab_pin.sym} 980 560 0 0 {name=l151 lab=RSTN}
C {lab_pin.sym} 1020 560 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1020 590 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 300 0 0 {name=MFDP model=sg13_lv_pmos spiceprefix=X w=2.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 380 0 0 {name=MFDN model=sg13_lv_nmos spiceprefix=X w=1.0u l=0.13u ng=1 m=1}
N 1130 300 1130 340 {lab=SD}
N 1130 340 1130 380 {lab=SD}
N 1170 330 1170 340 {lab=FD}
N 1170 340 1170 350 {lab=FD}
N 1170 340 1220 340 {lab=FD}
N 1220 340 1280 340 {lab=FD}
C {lab_pin.sym} 1220 340 0 1 {name=l154 lab=FD}
C {lab_pin.sym} 1170 270 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1170 300 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1170 380 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1170 410 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MDKP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MDKN model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.75u ng=1 m=1}
N 1280 300 1280 340 {lab=FD}
N 1280 340 1280 380 {lab=FD}
N 1320 330 1320 340 {lab=SD}
N 1320 340 1320 350 {lab=SD}
N 1320 340 1380 340 {lab=SD}
C {lab_pin.sym} 1380 340 0 1 {name=l159 lab=SD}
C {lab_pin.sym} 1320 270 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1320 300 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1320 380 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1320 410 0 1 {name=l163 lab=VSS}
T {MD1P 6u / MD1N 3u: DNI, twin of UPI, so SD carries SU's load
MD2P 6u / MD2N 3u: DNJ drives DN's driver and DNK
MD3P 6u / MD3N 3u: DNK, one inverter more for DNB, so DN (VT switch) turns on before DNB turns
the DUMP switch off (DNB from two inverters let the DN source float: DN-side slope 1.12 Icp)
MDOP 16u ng=4 / MDON 8u ng=2: DN, same driver as UP
MDQP 16u ng=4 / MDQN 8u ng=2: DNB, DN's twin driver, from DNK} 1420 440 0 0 0.18 0.18 {}
C {lab_pin.sym} 1440 340 0 0 {name=l164 lab=SD}
N 1440 340 1480 340 {lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MD1P model=sg13_lv_pmos spiceprefix=X w=6.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=MD1N model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
N 1480 300 1480 340 {lab=SD}
N 1480 340 1480 380 {lab=SD}
N 1520 330 1520 340 {lab=DNI}
N 1520 340 1520 350 {lab=DNI}
N 1520 340 1570 340 {lab=DNI}
N 1570 340 1630 340 {lab=DNI}
C {lab_pin.sym} 1570 340 0 1 {name=l165 lab=DNI}
C {lab_pin.sym} 1520 270 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1520 300 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1520 380 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 1520 410 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 300 0 0 {name=MD2P model=sg13_lv_pmos spiceprefix=X w=6.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 380 0 0 {name=MD2N model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
N 1630 300 1630 340 {lab=DNI}
N 1630 340 1630 380 {lab=DNI}
N 1670 330 1670 340 {lab=DNJ}
N 1670 340 1670 350 {lab=DNJ}
N 1670 340 1720 340 {lab=DNJ}
N 1720 340 1780 340 {lab=DNJ}
C {lab_pin.sym} 1720 340 0 1 {name=l170 lab=DNJ}
C {lab_pin.sym} 1670 270 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1670 300 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1670 380 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1670 410 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MDOP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=MDON model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
N 1780 300 1780 340 {lab=DNJ}
N 1780 340 1780 380 {lab=DNJ}
N 1820 330 1820 340 {lab=DN}
N 1820 340 1820 350 {lab=DN}
N 1820 340 1880 340 {lab=DN}
C {opin.sym} 1880 340 0 0 {name=p8 lab=DN}
C {lab_pin.sym} 1820 270 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1820 300 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1820 380 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1820 410 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1940 340 0 0 {name=l179 lab=DNJ}
N 1940 340 1980 340 {lab=DNJ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MD3P model=sg13_lv_pmos spiceprefix=X w=6.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=MD3N model=sg13_lv_nmos spiceprefix=X w=3.0u l=0.13u ng=1 m=1}
N 1980 300 1980 340 {lab=DNJ}
N 1980 340 1980 380 {lab=DNJ}
N 2020 330 2020 340 {lab=DNK}
N 2020 340 2020 350 {lab=DNK}
N 2020 340 2070 340 {lab=DNK}
N 2070 340 2130 340 {lab=DNK}
C {lab_pin.sym} 2070 340 0 1 {name=l180 lab=DNK}
C {lab_pin.sym} 2020 270 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2020 380 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 410 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 300 0 0 {name=MDQP model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 380 0 0 {name=MDQN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
N 2130 300 2130 340 {lab=DNK}
N 2130 340 2130 380 {lab=DNK}
N 2170 330 2170 340 {lab=DNB}
N 2170 340 2170 350 {lab=DNB}
N 2170 340 2230 340 {lab=DNB}
C {opin.sym} 2230 340 0 0 {name=p9 lab=DNB}
C {lab_pin.sym} 2170 270 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2170 300 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2170 380 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2170 410 0 1 {name=l188 lab=VSS}
T {MDLP 4u, MDLN 1.5u, MDW0..2 0.4u, CD0..2 m = 1, 2, 4: twins of the UP half's delay} 2280 620 0 0 0.18 0.18 {}
C {lab_pin.sym} 2290 340 0 0 {name=l189 lab=SD}
N 2290 340 2330 340 {lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 300 0 0 {name=MDLP model=sg13_lv_pmos spiceprefix=X w=4.0u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 380 0 0 {name=MDLN model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 2330 300 2330 340 {lab=SD}
N 2330 340 2330 380 {lab=SD}
N 2370 330 2370 340 {lab=DLXD}
N 2370 340 2370 350 {lab=DLXD}
N 2370 340 2500 340 {lab=DLXD}
N 2500 340 2650 340 {lab=DLXD}
N 2650 340 2800 340 {lab=DLXD}
N 2800 340 2860 340 {lab=DLXD}
C {lab_pin.sym} 2860 340 0 1 {name=l190 lab=DLXD}
C {lab_pin.sym} 2370 270 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2370 300 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 2370 380 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2370 410 0 1 {name=l194 lab=VSS}
N 2500 340 2500 410 {lab=DLXD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 440 0 0 {name=MDW0 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2460 440 0 0 {name=l195 lab=DLY0}
C {lab_pin.sym} 2500 440 0 1 {name=l196 lab=VSS}
N 2500 470 2500 480 {lab=CD0}
N 2500 480 2500 490 {lab=CD0}
C {lab_pin.sym} 2500 480 0 1 {name=l197 lab=CD0}
C {sg13g2_pr/cap_cmim.sym} 2500 520 2 0 {name=CD0 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=1}
C {lab_pin.sym} 2500 550 0 1 {name=l198 lab=VSS}
N 2650 340 2650 410 {lab=DLXD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 440 0 0 {name=MDW1 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2610 440 0 0 {name=l199 lab=DLY1}
C {lab_pin.sym} 2650 440 0 1 {name=l200 lab=VSS}
N 2650 470 2650 480 {lab=CD1}
N 2650 480 2650 490 {lab=CD1}
C {lab_pin.sym} 2650 480 0 1 {name=l201 lab=CD1}
C {sg13g2_pr/cap_cmim.sym} 2650 520 2 0 {name=CD1 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=2}
C {lab_pin.sym} 2650 550 0 1 {name=l202 lab=VSS}
N 2800 340 2800 410 {lab=DLXD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 440 0 0 {name=MDW2 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2760 440 0 0 {name=l203 lab=DLY2}
C {lab_pin.sym} 2800 440 0 1 {name=l204 lab=VSS}
N 2800 470 2800 480 {lab=CD2}
N 2800 480 2800 490 {lab=CD2}
C {lab_pin.sym} 2800 480 0 1 {name=l205 lab=CD2}
C {sg13g2_pr/cap_cmim.sym} 2800 520 2 0 {name=CD2 model=cap_cmim spiceprefix=X w=1.15u l=1.15u m=4}
C {lab_pin.sym} 2800 550 0 1 {name=l206 lab=VSS}
