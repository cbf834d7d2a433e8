* divider: programmable divider 16 + 8 P3 + 4 P2 + 2 P1 + P0 (27..31 for P = 11..15, 16 for P = 0).
* Chain of 2/3 cells (Vaucher): cells 1 and 2 in MOS CML (div23_cml), cml2cmos, cells 3 and 4
* in TSPC (div23_tspc); p_latch holds the word. Cell 1 is two div23_cml in parallel (XD1A,
* XD1B, every pin joined): half the load resistance and twice the tail of cell 2, at the
* same swing, so its latches drive cell 2's clock gates and their own wires about twice as
* fast; cell 2 (one div23_cml) is cell 1 at half scale (design review T3). The first cut's
* single cell 1 put OUT1's edges at the end of L2's transparent phase at 4.7 GHz, ff_cold,
* and swallowed an extra input period (notes/div-cml-fast.md). The CML cells take the modulus in the clock
* period after their OUT high period (MO = MI and not OUT) and swallow by holding OUT high, so
* cell 2's MO has two input periods to reach cell 1 (notes/div-cml-p0.md); each cell still
* adds one input period per DIV period when its P is 1. CKP/CKN: the ring's followers, AC-coupled,
* common mode VCM 0.81 to 0.87 V at DC (bias cell), ~0.4 V differential peak-to-peak; the input is cell 1's clock gates,
* ~120 fF a side. DIV = MO of cell 4 (CMOS): its rising
* edge starts each division cycle; p_latch (one TSPC flop a bit, clocked by DIV) loads P_IN on
* the same edge, and the word loaded there sets the period that follows. p_latch also gives
* the complements PB1 and PB0 that the CML cells' steering pairs take (one inverter for cell
* 1's two copies instead of one in each). 229 MOS. Cell 2's clock is cell 1's CML output, DC-coupled (its
* common mode, ~0.9 V, is the clock level the CML latches need).
* Wire loads: explicit capacitors at ~0.2 fF/um of estimated route (an estimate until layout).
.subckt divider CKP CKN P_IN3 P_IN2 P_IN1 P_IN0 DIV IT_CML VDD VSS
XP P_IN3 P_IN2 P_IN1 P_IN0 DIV P3 P2 P1 P0 PB1 PB0 VDD VSS p_latch
XD1A CKP CKN MO2P MO2N P0 PB0 O1P O1N MO1P MO1N IT_CML VDD VSS div23_cml
XD1B CKP CKN MO2P MO2N P0 PB0 O1P O1N MO1P MO1N IT_CML VDD VSS div23_cml
XD2 O1P O1N MO3 MO3B P1 PB1 O2P O2N MO2P MO2N IT_CML VDD VSS div23_cml
XC O2P O2N CK3 VDD VSS cml2cmos
XD3 CK3 DIV P2 CK4 MO3 VDD VSS MO3B div23_tspc
XD4 CK4 VDD P3 O4 DIV VDD VSS MO4B div23_tspc
* wire loads
CW1P O1P VSS 6f ; cell 1 to cell 2 clock, ~30 um
CW1N O1N VSS 6f ; cell 1 to cell 2 clock, ~30 um
CW2P MO2P VSS 4f ; cell 2 modulus back to cell 1, ~20 um
CW2N MO2N VSS 4f ; cell 2 modulus back to cell 1, ~20 um
CW3P O2P VSS 4f ; cell 2 to the converter, ~20 um
CW3N O2N VSS 4f ; cell 2 to the converter, ~20 um
CW4 CK3 VSS 6f ; converter to cell 3, ~30 um
CW5 MO3 VSS 10f ; cell 3 modulus to cell 2, ~50 um
CW6 MO3B VSS 10f ; cell 3 modulus complement to cell 2, ~50 um
CW7 CK4 VSS 4f ; cell 3 to cell 4, ~20 um
CW9 DIV VSS 24f ; DIV to p_latch, cell 3 and out of the block to the detector and logic, ~100 um
CWP3 P3 VSS 6f ; p_latch to cell 4, ~30 um
CWP2 P2 VSS 8f ; p_latch to cell 3, ~40 um
CWP1 P1 VSS 10f ; p_latch to cell 2, ~50 um
CWP0 P0 VSS 12f ; p_latch to cell 1, ~60 um
CWB1 PB1 VSS 10f ; p_latch to cell 2, ~50 um, beside P1
CWB0 PB0 VSS 12f ; p_latch to cell 1, ~60 um, beside P0
.ends divider
