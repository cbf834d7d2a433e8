v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: third-order passive loop filter. VT (the pump's node, C2) -- R1 -- N1 -- C1 bank -- VSS;
VT -- R3 -- VTR (C3 and the ring's tuning port). R_rep from RREP to VSS: cp_core holds RREP at
VMID, so Icp = 1.875 VMID / R_rep, and R_rep is R1's kind and width, so Icp R1 is a ratio.
R1, R3 and R_rep are fixed rsil, w = 1u (6.863 Ohm/um x l + 9.0 Ohm at tt, DC runs): no switch
in any resistor, none at mid-rail. R1 C1 is calibrated by C1 alone:
C1 = (9 + 2 RCODE) x 1.2 pF at tt: 10.8 pF at 0000, 30.0 pF at 1000, 46.8 pF at 1111.
R1 C1 spreads 0.614 x (ff_cold) to 1.638 x (ss_hot), so with 1000 at 30 pF the bank must reach
18.3 and 48.8 pF; two identical 1.2 pF units a step keep the best code within 5% of 270 ns but
for 1.38 to 1.40 x and 1.54 to 1.58 x (6.2% at worst, near C1 = 19 pF); bench lpf: best code
1000 at tt (+0.2%), 0011 at ss_hot (-1.4%), 1111 at ff_cold (-3.9%, the top of the bank).
C2 and C3 are sized with the ring's tuning port on VTR (C_VT 0.45 to 0.95 pF at the locked VT,
model/fit.py): 0.80 and 0.20 pF keep peaking at 1.70 dB at ss_hot, where R1 is 1.49 x and
C2, C3 do not follow the calibration (notes/lpf-ring-load.md).} -160 -560 0 0 0.2 0.2 {}
T {pump node, C2, third pole} -120 -120 0 0 0.3 0.3 {}
T {zero: R1 and the C1 bank (bottom-plate switched)} 680 -120 0 0 0.3 0.3 {}
T {pump reference} 1560 -120 0 0 0.3 0.3 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=VT}
C {iopin.sym} -100 40 0 1 {name=p2 lab=RCODE3}
C {iopin.sym} -100 60 0 1 {name=p3 lab=RCODE2}
C {iopin.sym} -100 80 0 1 {name=p4 lab=RCODE1}
C {iopin.sym} -100 100 0 1 {name=p5 lab=RCODE0}
C {iopin.sym} 1600 20 0 1 {name=p6 lab=RREP}
C {iopin.sym} -100 -60 0 1 {name=p7 lab=VDD}
C {iopin.sym} 1760 460 0 0 {name=p8 lab=VSS}
C {iopin.sym} 600 120 0 0 {name=p9 lab=VTR}
T {VDD: no device; the port keeps the cell's pins those of the level above} -80 -66 0 0 0.15 0.15 {}
N -100 0 700 0 {lab=VT}
N 100 460 1760 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C2
model=cap_cmim
spiceprefix=X
w=21.40u
l=21.40u
m=1}
T {C2 0.69 pF + 0.11 pF of R1's and R3's
ends = 0.80 pF: C1/C2 = 37.5} 120 110 0 0 0.15 0.15 {}
N 100 0 100 70 {lab=VT}
N 100 130 100 460 {lab=VSS}
C {sg13g2_pr/rsil.sym} 300 60 0 0 {name=R3
model=rsil
spiceprefix=X
w=1u
l=290.1u
m=1
b=0
body=VSS}
T {R3 2.00 kOhm at tt, fixed} 320 40 0 0 0.15 0.15 {}
N 300 0 300 30 {lab=VT}
N 300 90 300 120 {lab=VTR}
N 300 120 600 120 {lab=VTR}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C3
model=cap_cmim
spiceprefix=X
w=10.93u
l=10.93u
m=1}
T {C3 0.18 pF + 0.02 pF of R3's end = 0.20 pF;
with the ring's C_VT (0.61 pF at tt, VT 0.6 V)
and R3: pole ~100 MHz} 520 210 0 0 0.15 0.15 {}
N 500 120 500 170 {lab=VTR}
N 500 230 500 460 {lab=VSS}
C {sg13g2_pr/rsil.sym} 700 60 0 0 {name=R1
model=rsil
spiceprefix=X
w=1u
l=1310.1u
m=1
b=0
body=VSS}
T {R1 9.00 kOhm at tt, fixed:
zero at 590 kHz with C1 30 pF} 720 40 0 0 0.15 0.15 {}
N 700 0 700 30 {lab=VT}
N 700 90 700 160 {lab=N1}
N 700 160 1400 160 {lab=N1}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=C1F
model=cap_cmim
spiceprefix=X
w=28.1u
l=28.1u
m=9}
T {fixed 10.70 pF (+ 0.10 pF of R1's end and
the off drains = 10.8): code 0000 = 0.36 x} 780 500 0 0 0.15 0.15 {}
N 800 160 800 230 {lab=N1}
N 800 290 800 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 260 0 0 {name=C1B0
model=cap_cmim
spiceprefix=X
w=28.23u
l=28.23u
m=2}
N 950 160 950 230 {lab=N1}
N 950 290 950 320 {lab=BP0}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 350 0 0 {name=MS0
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 950 350 0 1 {name=l1 lab=VSS}
N 950 380 950 460 {lab=VSS}
N 880 350 910 350 {lab=RCODE0}
C {lab_pin.sym} 880 350 0 0 {name=l2 lab=RCODE0}
T {bit 0: 2 units, 2.4 pF (8% of C1 at 1000);
switch 573 Ohm at ss_hot: Ron C the same
in every segment (one pole, 102 MHz)} 880 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 260 0 0 {name=C1B1
model=cap_cmim
spiceprefix=X
w=28.23u
l=28.23u
m=4}
N 1100 160 1100 230 {lab=N1}
N 1100 290 1100 320 {lab=BP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 350 0 0 {name=MS1
model=sg13_lv_nmos
spiceprefix=X
w=3u
l=0.13u
ng=1
m=1}
C {lab_pin.sym} 1100 350 0 1 {name=l3 lab=VSS}
N 1100 380 1100 460 {lab=VSS}
N 1030 350 1060 350 {lab=RCODE1}
C {lab_pin.sym} 1030 350 0 0 {name=l4 lab=RCODE1}
C {sg13g2_pr/cap_cmim.sym} 1250 260 0 0 {name=C1B2
model=cap_cmim
spiceprefix=X
w=28.23u
l=28.23u
m=8}
N 1250 160 1250 230 {lab=N1}
N 1250 290 1250 320 {lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 350 0 0 {name=MS2
model=sg13_lv_nmos
spiceprefix=X
w=6u
l=0.13u
ng=2
m=1}
C {lab_pin.sym} 1250 350 0 1 {name=l5 lab=VSS}
N 1250 380 1250 460 {lab=VSS}
N 1180 350 1210 350 {lab=RCODE2}
C {lab_pin.sym} 1180 350 0 0 {name=l6 lab=RCODE2}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=C1B3
model=cap_cmim
spiceprefix=X
w=28.23u
l=28.23u
m=16}
N 1400 160 1400 230 {lab=N1}
N 1400 290 1400 320 {lab=BP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 350 0 0 {name=MS3
model=sg13_lv_nmos
spiceprefix=X
w=12u
l=0.13u
ng=4
m=1}
C {lab_pin.sym} 1400 350 0 1 {name=l7 lab=VSS}
N 1400 380 1400 460 {lab=VSS}
N 1330 350 1360 350 {lab=RCODE3}
C {lab_pin.sym} 1330 350 0 0 {name=l8 lab=RCODE3}
T {bits 1 to 3: 4, 8 and 16 units (4.8, 9.6, 19.2 pF);
switches 3, 6 and 12 um, in proportion to the segment.
An on switch sees Vgs = VDD and Vds ~ 0 whatever VT;
an off switch's drain (0.73 fF/um) is in series with its
segment, and its leakage holds the plate at VSS in DC} 1060 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1600 100 0 0 {name=RREP
model=rsil
spiceprefix=X
w=1u
l=1287.0u
m=1
b=0
body=VSS}
T {R_rep 8841 Ohm at tt (Icp 128 uA
at TRIM 1000); R1's width} 1620 80 0 0 0.15 0.15 {}
N 1600 20 1600 70 {lab=RREP}
N 1600 130 1600 460 {lab=VSS}
C {lab_pin.sym} -60 40 0 1 {name=l9 lab=RCODE3}
N -100 40 -60 40 {lab=RCODE3}
C {lab_pin.sym} -60 60 0 1 {name=l10 lab=RCODE2}
N -100 60 -60 60 {lab=RCODE2}
C {lab_pin.sym} -60 80 0 1 {name=l11 lab=RCODE1}
N -100 80 -60 80 {lab=RCODE1}
C {lab_pin.sym} -60 100 0 1 {name=l12 lab=RCODE0}
N -100 100 -60 100 {lab=RCODE0}
C {lab_wire.sym} 750 160 0 0 {name=l13 lab=N1}
C {lab_wire.sym} 950 305 0 0 {name=l14 lab=BP0}
C {lab_wire.sym} 1100 305 0 0 {name=l15 lab=BP1}
C {lab_wire.sym} 1250 305 0 0 {name=l16 lab=BP2}
C {lab_wire.sym} 1400 305 0 0 {name=l17 lab=BP3}
