v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up as the core, V/R tail references, VMID and VCM.
Core: MN1 (diode) and MN2 (4x, source resistor RS) under a 1:1 PMOS mirror;
I = 2 / (un Cox (W/L)1 RS^2) (1 - 1/sqrt(4))^2, ~20 uA with RS = 6 kOhm rppd. It tracks mobility
(65 to 109 uA a unit over the corners when it fed the tails), so it now only starts the cell and
biases the OTA's tail.
Tail references (V/R): the OTA (PMOS pair, NMOS mirror load) holds VQ = VMID/2 = VDD/4 across RREF
(rppd, 3 kOhm) through the pass device MPR: I_ref = VQ / RREF = 100 uA at tt. The outputs are
copies of MPR (same gate PG, same unit) into a diode-connected unit NMOS (w=2u l=0.5u ng=1) on each
IT_x net; the consuming blocks mirror that unit with m = k. Every load is rppd, so a swing
k I_ref R_L = k (VMID/2) R_L / RREF is VMID times a resistor ratio of one resistor type, whatever
the MOS corner. VQ = 0.3 V sits where a PMOS pair has room down to VDD 1.14 V (source ~0.85 V,
tail 0.29 V); VMID itself (0.6 V) would leave the pair's tail no headroom.
Loop: the pair's diode side takes the feedback VRF, so a rising VRF lifts PG and turns MPR down
(negative); PG carries every mirror gate and CPG (dominant pole), VRF is 3 kOhm on a few fF (far pole).
EN low: PB and PG to VDD, NB to VSS, start-up held off: no tail current anywhere.
Start-up: while NB is low, a skewed inverter turns MST on, which pulls PB down; once NB rises past
~0.35 V the inverter turns MST off. The OTA starts with VRF at 0 (its diode side fully on), which
pulls PG down and turns MPR on.
VMID = VDD/2 from rppd (12 kOhm over 6 + 6 kOhm, tap VQ = VDD/4). VCM, the divider's CML clock
common mode (through the followers' series capacitors): 13k / 11k rppd onto an NMOS diode of a
clock switch's length, 0.81 to 0.87 V over the corners (0.85 V at tt), so that it follows the
threshold rather than VDD: at 0.75 VDD (0.95 V at ff_hot) cell 1's clock switches could not steer
its latches (notes/div-ffhot.md). Both strings are decoupled by cap_cmim and always on.
VCC: no device.} -160 -720 0 0 0.25 0.25 {}
T {enable} -60 -100 0 0 0.3 0.3 {}
T {core: beta multiplier} 280 -100 0 0 0.3 0.3 {}
T {EN off and start-up} 700 -160 0 0 0.3 0.3 {}
T {OTA: holds VRF at VQ} 1300 -160 0 0 0.3 0.3 {}
T {V/R reference} 1820 -100 0 0 0.3 0.3 {}
T {outputs: copies of MPR into the unit diodes} 2060 -100 0 0 0.3 0.3 {}
T {VMID, VQ and VCM} 2980 -100 0 0 0.3 0.3 {}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=VCC}
C {ipin.sym} -100 50 0 0 {name=p4 lab=EN}
C {opin.sym} 2280 60 0 0 {name=p5 lab=IT_RING}
C {opin.sym} 2580 60 0 0 {name=p6 lab=IT_CML}
C {opin.sym} 2880 60 0 0 {name=p7 lab=IT_BUF}
C {opin.sym} 3180 50 0 0 {name=p8 lab=VMID}
C {opin.sym} 3460 50 0 0 {name=p9 lab=VCM}
T {VCC: carried for the level's wiring; no device here uses it} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP
model=sg13_lv_pmos
spiceprefix=X
w=0.6u
l=0.13u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MENN
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
T {MENP, MENN: static enable inverter} -60 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=VSS}
N -100 50 -20 50 {lab=EN}
N -20 0 -20 50 {lab=EN}
N -20 50 -20 100 {lab=EN}
N 20 30 20 50 {lab=ENB}
N 20 50 20 70 {lab=ENB}
N 20 50 100 50 {lab=ENB}
C {lab_pin.sym} 100 50 0 1 {name=l5 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=MP4
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
T {MP3: mirror diode, long for ro and matching} 500 -60 0 0 0.2 0.2 {}
T {MP4: mirror output into MN1} 160 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 480 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 480 0 0 1 {name=l9 lab=VDD}
N 340 0 420 0 {lab=PB}
N 420 0 440 0 {lab=PB}
N 480 30 480 60 {lab=PB}
N 480 60 420 60 {lab=PB}
N 420 60 420 0 {lab=PB}
N 480 60 480 130 {lab=PB}
N 480 60 560 60 {lab=PB}
C {lab_pin.sym} 560 60 0 1 {name=l10 lab=PB}
C {sg13g2_pr/cap_cmim.sym} 560 90 0 0 {name=CPB
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
C {lab_pin.sym} 560 120 0 1 {name=l11 lab=VDD}
T {CPB: 0.15 pF: holds PB against VDD steps} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 1 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=4}
T {MN1: W/L = 2: Vov ~0.2 V at 20 uA} 160 220 0 0 0.2 0.2 {}
T {MN2: K = 4} 500 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 160 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 300 190 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 480 160 0 1 {name=l14 lab=VSS}
N 300 30 300 80 {lab=NB}
N 300 80 300 130 {lab=NB}
N 300 80 380 80 {lab=NB}
N 380 80 380 160 {lab=NB}
N 340 160 380 160 {lab=NB}
N 380 160 440 160 {lab=NB}
C {lab_pin.sym} 300 80 0 0 {name=l15 lab=NB}
N 480 190 480 220 {lab=SR}
C {lab_pin.sym} 480 220 0 0 {name=l16 lab=SR}
C {sg13g2_pr/rppd.sym} 480 250 0 0 {name=RS
model=rppd
spiceprefix=X
w=1u
l=22u
m=1
b=0
body=VSS}
C {lab_pin.sym} 480 280 0 1 {name=l17 lab=VSS}
T {RS: ~6 kOhm: sets 20 uA} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MOFP
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 740 30 0 1 {name=l21 lab=PB}
T {MOFP: EN low: PB to VDD} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MOFN
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 740 130 0 1 {name=l22 lab=NB}
C {lab_pin.sym} 700 160 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 740 160 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 740 190 0 1 {name=l25 lab=VSS}
T {MOFN: EN low: NB to VSS} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 0 {name=MSUE
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 900 -90 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 900 -60 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 860 -60 0 0 {name=l28 lab=ENB}
T {MSUE: start-up inverter supply, on when EN high} 940 -110 0 0 0.2 0.2 {}
N 900 -30 900 -10 {lab=SUA}
C {lab_pin.sym} 900 -30 0 1 {name=l29 lab=SUA}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 20 0 0 {name=MSUP
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=2u
ng=1
m=1}
C {lab_pin.sym} 900 20 0 1 {name=l30 lab=VDD}
T {MSUP: weak pull-up: STG high only while NB is low} 940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 120 0 0 {name=MSUN
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 900 120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 900 150 0 1 {name=l32 lab=VSS}
T {MSUN: strong pull-down once NB is up} 800 220 0 0 0.2 0.2 {}
N 860 20 840 20 {lab=NB}
N 840 20 840 70 {lab=NB}
N 840 70 840 120 {lab=NB}
N 840 120 860 120 {lab=NB}
C {lab_pin.sym} 840 70 0 0 {name=l33 lab=NB}
N 900 50 900 70 {lab=STG}
N 900 70 900 90 {lab=STG}
N 900 70 1000 70 {lab=STG}
N 1000 70 1000 90 {lab=STG}
N 1000 70 1080 70 {lab=STG}
N 1080 70 1080 120 {lab=STG}
N 1080 120 1120 120 {lab=STG}
C {lab_pin.sym} 1080 70 0 1 {name=l34 lab=STG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 1 {name=MSUD
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1040 120 0 1 {name=l35 lab=ENB}
C {lab_pin.sym} 1000 120 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1000 150 0 0 {name=l37 lab=VSS}
T {MSUD: EN low: start-up off} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 120 0 0 {name=MST
model=sg13_lv_nmos
spiceprefix=X
w=0.3u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1160 90 0 1 {name=l38 lab=PB}
C {lab_pin.sym} 1160 120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1160 150 0 1 {name=l40 lab=VSS}
T {MST: start-up: pulls PB down (a few uA)} 1100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -60 0 0 {name=MOT
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=5}
C {lab_pin.sym} 1440 -90 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1440 -60 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1400 -60 0 0 {name=l43 lab=PB}
T {MOT: tail: five core units, ~100 uA, to slew PG's ~0.35 pF} 1480 -110 0 0 0.2 0.2 {}
N 1440 -30 1440 0 {lab=OT}
N 1360 0 1440 0 {lab=OT}
N 1440 0 1520 0 {lab=OT}
C {lab_pin.sym} 1440 0 0 1 {name=l44 lab=OT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 30 0 0 {name=MO1
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1320 30 0 0 {name=l45 lab=VRF}
C {lab_pin.sym} 1360 30 0 1 {name=l46 lab=VDD}
T {MO1: diode side takes the feedback;} 1180 -30 0 0 0.2 0.2 {}
T {wide for a low Vgs at VQ 0.3 V} 1180 -14 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 30 0 1 {name=MO2
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 1560 30 0 1 {name=l47 lab=VQ}
C {lab_pin.sym} 1520 30 0 0 {name=l48 lab=VDD}
T {MO2: output side at the reference VQ} 1580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 1 {name=MO3
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MO4
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
T {MO3, MO4: mirror load, long for matching} 1300 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 160 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1360 190 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1520 160 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 190 0 1 {name=l52 lab=VSS}
N 1360 60 1360 100 {lab=OA}
N 1360 100 1360 130 {lab=OA}
N 1360 100 1440 100 {lab=OA}
N 1440 100 1440 160 {lab=OA}
N 1400 160 1440 160 {lab=OA}
N 1440 160 1480 160 {lab=OA}
C {lab_pin.sym} 1360 100 0 0 {name=l53 lab=OA}
N 1520 60 1520 100 {lab=PG}
N 1520 100 1520 130 {lab=PG}
N 1520 100 1620 100 {lab=PG}
N 1620 100 1720 100 {lab=PG}
N 1720 100 1720 70 {lab=PG}
C {lab_pin.sym} 1720 100 0 1 {name=l54 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 1620 130 0 0 {name=CPG
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
C {lab_pin.sym} 1620 160 0 1 {name=l55 lab=VDD}
T {CPG: 0.15 pF with the mirror gates (~0.2 pF): dominant pole,} 1560 240 0 0 0.2 0.2 {}
T {holds PG to VDD's steps} 1560 256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 40 0 0 {name=MOFG
model=sg13_lv_pmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1720 10 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1720 40 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1680 40 0 0 {name=l58 lab=EN}
T {MOFG: EN low: PG to VDD, every tail off} 1640 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MPR
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=5}
C {lab_pin.sym} 1900 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1900 0 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1860 0 0 0 {name=l61 lab=PG}
N 1900 30 1900 50 {lab=VRF}
N 1900 50 1900 70 {lab=VRF}
C {lab_pin.sym} 1900 50 0 1 {name=l62 lab=VRF}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=RREF
model=rppd
spiceprefix=X
w=1u
l=11.2u
m=1
b=0
body=VSS}
C {lab_pin.sym} 1900 130 0 1 {name=l63 lab=VSS}
T {MPR: 5 units; W/L 5 keeps PG above ~0.45 V at ss_hot} 1820 170 0 0 0.2 0.2 {}
T {(OTA load saturated); 25 um2 of gate on PG in all,} 1820 186 0 0 0.2 0.2 {}
T {so the OTA slews PG in ~3 ns} 1820 202 0 0 0.2 0.2 {}
T {RREF: 3 kOhm: 0.3 V / 3 kOhm = 100 uA} 1820 226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MOR
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=5}
C {lab_pin.sym} 2120 -30 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=PG}
N 2120 30 2120 60 {lab=IT_RING}
N 2120 60 2120 100 {lab=IT_RING}
N 2060 60 2120 60 {lab=IT_RING}
N 2060 60 2060 130 {lab=IT_RING}
N 2060 130 2080 130 {lab=IT_RING}
N 2120 60 2220 60 {lab=IT_RING}
N 2220 60 2220 100 {lab=IT_RING}
N 2220 60 2280 60 {lab=IT_RING}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 130 0 0 {name=MDR
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2120 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 130 0 0 {name=MZR
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2180 130 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 2220 130 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2220 160 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MOC
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=5}
C {lab_pin.sym} 2420 -30 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=PG}
N 2420 30 2420 60 {lab=IT_CML}
N 2420 60 2420 100 {lab=IT_CML}
N 2360 60 2420 60 {lab=IT_CML}
N 2360 60 2360 130 {lab=IT_CML}
N 2360 130 2380 130 {lab=IT_CML}
N 2420 60 2520 60 {lab=IT_CML}
N 2520 60 2520 100 {lab=IT_CML}
N 2520 60 2580 60 {lab=IT_CML}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 130 0 0 {name=MDC
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2420 130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 160 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 130 0 0 {name=MZC
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2480 130 0 0 {name=l77 lab=ENB}
C {lab_pin.sym} 2520 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2520 160 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MOB
model=sg13_lv_pmos
spiceprefix=X
w=2.5u
l=0.5u
ng=1
m=5}
C {lab_pin.sym} 2720 -30 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2720 0 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l82 lab=PG}
N 2720 30 2720 60 {lab=IT_BUF}
N 2720 60 2720 100 {lab=IT_BUF}
N 2660 60 2720 60 {lab=IT_BUF}
N 2660 60 2660 130 {lab=IT_BUF}
N 2660 130 2680 130 {lab=IT_BUF}
N 2720 60 2820 60 {lab=IT_BUF}
N 2820 60 2820 100 {lab=IT_BUF}
N 2820 60 2880 60 {lab=IT_BUF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 130 0 0 {name=MDB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 2720 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2720 160 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 130 0 0 {name=MZB
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 2780 130 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 2820 130 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2820 160 0 1 {name=l87 lab=VSS}
T {MOR, MOC, MOB: copies of MPR, 100 uA each} 2060 200 0 0 0.2 0.2 {}
T {MDR, MDC, MDB: unit diodes, mirrored by the ring's tails, the CML tails} 2060 216 0 0 0.2 0.2 {}
T {and the output buffer} 2060 232 0 0 0.2 0.2 {}
T {MZR, MZC, MZB: EN low: gate to VSS (a floating unit gate let the 30x tails} 2060 256 0 0 0.2 0.2 {}
T {draw 0.16 mA at ff_hot)} 2060 272 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 0 0 0 {name=RM1
model=rppd
spiceprefix=X
w=1u
l=45.5u
m=1
b=0
body=VSS}
C {lab_pin.sym} 3020 -30 0 1 {name=l88 lab=VDD}
N 3020 30 3020 50 {lab=VMID}
N 3020 50 3020 70 {lab=VMID}
N 3020 50 3100 50 {lab=VMID}
N 3100 50 3180 50 {lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 3100 80 0 0 {name=CM
model=cap_cmim
spiceprefix=X
w=25.8u
l=25.8u
m=1}
C {lab_pin.sym} 3100 110 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/rppd.sym} 3020 100 0 0 {name=RM2
model=rppd
spiceprefix=X
w=1u
l=22.6u
m=1
b=0
body=VSS}
N 3020 130 3020 150 {lab=VQ}
N 3020 150 3020 170 {lab=VQ}
N 3020 150 3100 150 {lab=VQ}
C {lab_pin.sym} 3100 150 0 1 {name=l90 lab=VQ}
C {sg13g2_pr/cap_cmim.sym} 3100 180 0 0 {name=CQ
model=cap_cmim
spiceprefix=X
w=10u
l=10u
m=1}
C {lab_pin.sym} 3100 210 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/rppd.sym} 3020 200 0 0 {name=RM3
model=rppd
spiceprefix=X
w=1u
l=22.6u
m=1
b=0
body=VSS}
C {lab_pin.sym} 3020 230 0 1 {name=l92 lab=VSS}
T {RM1: 12 kOhm: VMID = VDD/2, 6 kOhm source} 2940 260 0 0 0.2 0.2 {}
T {RM2: 6 kOhm, half of RM1's twin; RM3: 6 kOhm: VQ = VDD/4} 2940 276 0 0 0.2 0.2 {}
T {CM: 1 pF: corner at 27 MHz, filters VDD noise} 2940 292 0 0 0.2 0.2 {}
T {CQ: 0.15 pF: keeps the OTA's reference quiet} 2940 308 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=RC1
model=rppd
spiceprefix=X
w=1u
l=50u
m=1
b=0
body=VSS}
C {lab_pin.sym} 3300 -30 0 1 {name=l93 lab=VDD}
N 3300 30 3300 50 {lab=VCM}
N 3300 50 3300 70 {lab=VCM}
N 3300 50 3380 50 {lab=VCM}
N 3380 50 3460 50 {lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 3380 80 0 0 {name=CC
model=cap_cmim
spiceprefix=X
w=25.8u
l=25.8u
m=1}
C {lab_pin.sym} 3380 110 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/rppd.sym} 3300 100 0 0 {name=RC2
model=rppd
spiceprefix=X
w=1u
l=40.6u
m=1
b=0
body=VSS}
N 3300 130 3300 145 {lab=VCMD}
N 3300 145 3300 160 {lab=VCMD}
N 3260 145 3300 145 {lab=VCMD}
N 3260 145 3260 190 {lab=VCMD}
C {lab_pin.sym} 3260 145 0 0 {name=l97 lab=VCMD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 190 0 0 {name=MCD
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 3300 190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3300 220 0 1 {name=l96 lab=VSS}
T {RC1: 13 kOhm; RC2: 11 kOhm on MCD's diode: VCM = 0.45 VDD + 0.55 VGS} 3140 250 0 0 0.2 0.2 {}
T {MCD: the clock switches' length (l=0.13u), ~13 uA/um at tt:} 3140 266 0 0 0.2 0.2 {}
T {VCM follows the switches' threshold down at ff_hot (0.83 V) and up at ss_cold (0.86 V)} 3140 282 0 0 0.2 0.2 {}
T {CC: 1 pF decoupling} 3140 298 0 0 0.2 0.2 {}
