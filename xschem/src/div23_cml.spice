* div23_cml: 2/3 cell of the programmable divider, MOS CML on VDD (1.2 V).
* This is cell 2's scale; spice/divider.spice places cell 1 as two of these in parallel (half
* the load resistance, twice the tails, twice the devices: the same swing and levels, and
* cell 2's clock gates become half as heavy a load for cell 1's outputs), design review T3.
* Four latches (Vaucher's cell, the gates folded into the latches), retimed so that the modulus
* input has two clock periods to arrive (notes/div-cml-p0.md):
*   L1 (transparent CK high): D = not OUT or Q4          -> Q1
*   L2 (transparent CK low) : D = Q1                     -> OUT (divided clock to the next cell)
*   L3 (transparent CK high): D = not (MIN or OUTP) = MI and not OUT -> MO (modulus to the previous cell)
*   L4 (transparent CK low) : D = MO, tail steered by P  -> Q4
* /2: OUT high one CK period, low one. MO rises in the CK period in which OUT is low and MI is
* high; Q4 follows half a period later and holds OUT high one CK period more (/3, high two
* periods, low one). MI (the next cell's MO, clocked by this cell's OUT) may arrive up to two CK
* periods after the OUT edge that starts it; in Vaucher's order (MI and OUT) it had one.
* The OR of L1 and L3 is two parallel devices on one side against one device on a reference
* VREF (a replica load at a third of a tail) on the other, so every latch keeps two levels
* (clock, data) over the tail: a 1.2 V supply leaves no room for series gating with this Vt
* (~0.5 V). VREF sits near the middle of the outputs' real swing (~0.6 V to ~1.2 V): a slow OUT
* (cell 1 drives cell 2's clock) reaches only ~0.7 V low, and a VREF at 0.8 V left it 50 mV of
* margin. Clock common mode ~0.9 V (the ring's followers, at VCM).
* P (CMOS) steers L4's tail: P = 0 sends it into Q4P, Q4 stays 0 and the cell divides by 2.
* Tails: unit sg13_lv_nmos w=2u l=0.5u carries 100 uA at gate IT (in saturation); m=6 would
* give 0.6 mA, but a latch tail sits at ~0.2 V (clock at 0.9 V less two gate-source drops), in
* triode, and carries ~0.45 mA at tt.
* Loads: rppd w=1u l=4.8u ~ 1.4 kOhm: ~0.6 V single-ended swing at ~0.45 mA (high 1.2 V, low
* ~0.6 V). A 0.5 V swing did not steer the OR latches (notes/div-cml-swing.md).
.subckt div23_cml CKP CKN MIP MIN P OUTP OUTN MOP MON IT VDD VSS
*
* ---- VREF: replica of one load at half a tail current ----
XRR VDD VREF VSS rppd w=1u l=4.8u b=0 m=1 ; same load as a latch output
XMRT VREF IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2 ; 0.2 mA (in saturation): VREF ~0.92 V, mid swing of the slowest input (OUT)
*
* ---- L1: Q1 = not OUT or Q4; clock high tracks ----
XR1P VDD Q1P VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XR1N VDD Q1N VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XM1T T1 IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6 ; 6 x unit: ~0.45 mA at a ~0.2 V tail node (triode)
XM1C X1 CKP T1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, wide: steers at 0.15 V per side
XM1H Y1 CKN T1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, hold side
XM1A Q1N OUTN X1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; true side: OUT = 0 gives Q1 = 1
XM1B Q1N Q4P X1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; true side: Q4 = 1 gives Q1 = 1 (holds OUT high: the swallow)
XM1R Q1P VREF X1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; false side at the reference, twice an input device: balances the margins
XM1F Q1N Q1P Y1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair: gm R ~ 2 at 0.3 mA
XM1G Q1P Q1N Y1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
*
* ---- L2: OUT = Q1; clock low tracks ----
XR2P VDD OUTP VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XR2N VDD OUTN VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XM2T T2 IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6 ; 6 x unit: ~0.45 mA (triode)
XM2C X2 CKN T2 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, track on CK low
XM2H Y2 CKP T2 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, hold side
XM2A OUTN Q1P X2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; data pair
XM2B OUTP Q1N X2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; data pair
XM2F OUTN OUTP Y2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
XM2G OUTP OUTN Y2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
*
* ---- L3: MO = not (MIN or OUTP) = MI and not OUT; clock high tracks ----
XR3P VDD MOP VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XR3N VDD MON VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XM3T T3 IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6 ; 6 x unit: ~0.45 mA (triode)
XM3C X3 CKP T3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch
XM3H Y3 CKN T3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, hold side
XM3A MOP MIN X3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; false side: MI = 0 (MIN may be CMOS level)
XM3B MOP OUTP X3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; false side: OUT = 1
XM3R MON VREF X3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; true side at the reference, twice a false device: balances the margins
XM3F MON MOP Y3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
XM3G MOP MON Y3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
XM3D VDD MIP VDD VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; dummy gate: MIP loads the previous cell like MIN
*
* ---- L4: Q4 = MO; clock low tracks; tail steered by P ----
XR4P VDD Q4P VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XR4N VDD Q4N VSS rppd w=1u l=4.8u b=0 m=1 ; ~0.6 V swing (tail ~0.45 mA in use)
XM4T T4 IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6 ; 6 x unit: ~0.45 mA (triode)
XM4S T4S P T4 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; P = 1: tail to the latch; wide, ~30 mV drop
XM4Z Q4P PB T4 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; P = 0: tail into Q4P, Q4 held at 0
XM4C X4 CKN T4S VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, track on CK low
XM4H Y4 CKP T4S VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1 ; clock switch, hold side
XM4A Q4N MOP X4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; data pair
XM4B Q4P MON X4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; data pair
XM4F Q4N Q4P Y4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
XM4G Q4P Q4N Y4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; hold pair
*
* ---- PB = not P (static CMOS) ----
XMPI PB P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; static inverter for the steering switch
XMNI PB P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static inverter for the steering switch
.ends div23_cml
