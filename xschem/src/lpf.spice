* lpf: third-order passive loop filter with switched rsil R1, R3 and the pump's replica R_rep
* VT (pump node, C2) -- R1 -- N1 (C1) ; VT -- R3 -- VTR (C3, the ring's tuning node).
* R(code) = R_nom * 1.07^(code - 8): 16 taps of one rsil string, one tap switched by a TG
* from a 4-to-16 decoder of RCODE (static). Geometric, so the RC calibration lands within
* +-3.5% anywhere in 0.58 to 1.61 x (rsil spreads 0.68 x to 1.49 x over the corners).
* R1: 5238 Ohm at code 0, 9000 at 1000, 14452 at 1111. R3: 1164, 2000, 3212 Ohm.
* R_rep (RREP to VSS) is R1's twin string and switches, at the same code: cp_core holds RREP
* at VMID, so Icp = k VMID / R_rep and Icp R1 is a ratio.
* rsil w = 1u: 7 Ohm/sq, 7.6 Ohm for the two heads of each segment; l = (R - 7.6) / 7 um.
* Switches sit where their capacitance is harmless: R1's on N1 (30 pF), R3's on VTR (part of
* C3, ~0.2 pF), R_rep's on RREP. R1's and R_rep's TGs are alike and sit near 0.6 V, so their
* on-resistance (294 Ohm, counted in each string's base) tracks; R3's are smaller (a pole, not the zero).
.subckt lpf VT RCODE3 RCODE2 RCODE1 RCODE0 RREP VDD VSS VTR
*
* ---- capacitors (cap_cmim, ~1.5 fF/um2)
XC1 N1 VSS cap_cmim w=35.4u l=35.4u m=16 ; C1 30 pF: 16 x 1.88 pF, zero at ~fc/5
XC2 VT VSS cap_cmim w=25.8u l=25.8u m=1 ; C2 1.0 pF: C1/C2 = 30
XC3 VTR VSS cap_cmim w=25.8u l=25.8u m=1 ; C3 1.0 pF with R3 2 kOhm: pole ~80 MHz (>= 8 fc with the ring's varactors added)
*
* ---- R1 string: VT - base - A0 - A1 ... - A15; TG k joins Ak to N1
XR1B VT A0 VSS rsil w=1u l=705.2u b=0 m=1 ; 4944 Ohm + the TG (294 Ohm at 0.6 V) = 5238: code 0 = 0.582 x
XR1S1 A0 A1 VSS rsil w=1u l=51.3u b=0 m=1 ; 7% step
XR1S2 A1 A2 VSS rsil w=1u l=54.96u b=0 m=1 ; 7% step
XR1S3 A2 A3 VSS rsil w=1u l=58.89u b=0 m=1 ; 7% step
XR1S4 A3 A4 VSS rsil w=1u l=63.08u b=0 m=1 ; 7% step
XR1S5 A4 A5 VSS rsil w=1u l=67.57u b=0 m=1 ; 7% step
XR1S6 A5 A6 VSS rsil w=1u l=72.38u b=0 m=1 ; 7% step
XR1S7 A6 A7 VSS rsil w=1u l=77.52u b=0 m=1 ; 7% step
XR1S8 A7 A8 VSS rsil w=1u l=83.03u b=0 m=1 ; 7% step: code 1000 = 9000 Ohm
XR1S9 A8 A9 VSS rsil w=1u l=88.91u b=0 m=1 ; 7% step
XR1S10 A9 A10 VSS rsil w=1u l=95.21u b=0 m=1 ; 7% step
XR1S11 A10 A11 VSS rsil w=1u l=101.96u b=0 m=1 ; 7% step
XR1S12 A11 A12 VSS rsil w=1u l=109.17u b=0 m=1 ; 7% step
XR1S13 A12 A13 VSS rsil w=1u l=116.89u b=0 m=1 ; 7% step
XR1S14 A13 A14 VSS rsil w=1u l=125.14u b=0 m=1 ; 7% step
XR1S15 A14 A15 VSS rsil w=1u l=133.98u b=0 m=1 ; 7% step: code 1111 = 1.606 x
*
* ---- R3 string: VT - base - B0 ... - B15; TG k joins Bk to VTR
XR3B VT B0 VSS rsil w=1u l=81.3u b=0 m=1 ; 577 Ohm + the TG (587 Ohm at 0.6 V) = 1164: code 0
XR3S1 B0 B1 VSS rsil w=1u l=10.55u b=0 m=1 ; 7% step
XR3S2 B1 B2 VSS rsil w=1u l=11.37u b=0 m=1 ; 7% step
XR3S3 B2 B3 VSS rsil w=1u l=12.24u b=0 m=1 ; 7% step
XR3S4 B3 B4 VSS rsil w=1u l=13.17u b=0 m=1 ; 7% step
XR3S5 B4 B5 VSS rsil w=1u l=14.17u b=0 m=1 ; 7% step
XR3S6 B5 B6 VSS rsil w=1u l=15.24u b=0 m=1 ; 7% step
XR3S7 B6 B7 VSS rsil w=1u l=16.38u b=0 m=1 ; 7% step
XR3S8 B7 B8 VSS rsil w=1u l=17.61u b=0 m=1 ; 7% step: code 1000 = 2000 Ohm
XR3S9 B8 B9 VSS rsil w=1u l=18.91u b=0 m=1 ; 7% step
XR3S10 B9 B10 VSS rsil w=1u l=20.31u b=0 m=1 ; 7% step
XR3S11 B10 B11 VSS rsil w=1u l=21.81u b=0 m=1 ; 7% step
XR3S12 B11 B12 VSS rsil w=1u l=23.42u b=0 m=1 ; 7% step
XR3S13 B12 B13 VSS rsil w=1u l=25.13u b=0 m=1 ; 7% step
XR3S14 B13 B14 VSS rsil w=1u l=26.97u b=0 m=1 ; 7% step
XR3S15 B14 B15 VSS rsil w=1u l=28.93u b=0 m=1 ; 7% step
*
* ---- R_rep string, R1's twin: VSS - base - C0 ... - C15; TG k joins Ck to RREP
XRRB VSS C0 VSS rsil w=1u l=705.2u b=0 m=1 ; twin of XR1B
XRRS1 C0 C1 VSS rsil w=1u l=51.3u b=0 m=1 ; twin of XR1S1
XRRS2 C1 C2 VSS rsil w=1u l=54.96u b=0 m=1 ; twin
XRRS3 C2 C3 VSS rsil w=1u l=58.89u b=0 m=1 ; twin
XRRS4 C3 C4 VSS rsil w=1u l=63.08u b=0 m=1 ; twin
XRRS5 C4 C5 VSS rsil w=1u l=67.57u b=0 m=1 ; twin
XRRS6 C5 C6 VSS rsil w=1u l=72.38u b=0 m=1 ; twin
XRRS7 C6 C7 VSS rsil w=1u l=77.52u b=0 m=1 ; twin
XRRS8 C7 C8 VSS rsil w=1u l=83.03u b=0 m=1 ; twin
XRRS9 C8 C9 VSS rsil w=1u l=88.91u b=0 m=1 ; twin
XRRS10 C9 C10 VSS rsil w=1u l=95.21u b=0 m=1 ; twin
XRRS11 C10 C11 VSS rsil w=1u l=101.96u b=0 m=1 ; twin
XRRS12 C11 C12 VSS rsil w=1u l=109.17u b=0 m=1 ; twin
XRRS13 C12 C13 VSS rsil w=1u l=116.89u b=0 m=1 ; twin
XRRS14 C13 C14 VSS rsil w=1u l=125.14u b=0 m=1 ; twin
XRRS15 C14 C15 VSS rsil w=1u l=133.98u b=0 m=1 ; twin
*
* ---- code inverters (static)
XMI0P R0B RCODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; static, drives 8 NAND4 inputs
XMI0N R0B RCODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static
XMI1P R1B RCODE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; static
XMI1N R1B RCODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static
XMI2P R2B RCODE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; static
XMI2N R2B RCODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static
XMI3P R3B RCODE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; static
XMI3N R3B RCODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static
*
* ---- decoder: SkB = NAND4 of the code's literals (low when RCODE = k), Sk = not SkB.
* Static gates, minimum-ish: 4 parallel PMOS 0.3u, 4 series NMOS 0.6u; inverter 0.6u/0.3u.
* tap 0 = 0000
XMD0P0 S0B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD0P1 S0B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD0P2 S0B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD0P3 S0B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD0N0 S0B R0B D0X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD0N1 D0X1 R1B D0X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD0N2 D0X2 R2B D0X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD0N3 D0X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD0IP S0 S0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select, drives 3 TG NMOS gates
XMD0IN S0 S0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 1 = 0001
XMD1P0 S1B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD1P1 S1B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD1P2 S1B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD1P3 S1B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD1N0 S1B RCODE0 D1X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD1N1 D1X1 R1B D1X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD1N2 D1X2 R2B D1X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD1N3 D1X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD1IP S1 S1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD1IN S1 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 2 = 0010
XMD2P0 S2B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD2P1 S2B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD2P2 S2B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD2P3 S2B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD2N0 S2B R0B D2X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD2N1 D2X1 RCODE1 D2X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD2N2 D2X2 R2B D2X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD2N3 D2X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD2IP S2 S2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD2IN S2 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 3 = 0011
XMD3P0 S3B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD3P1 S3B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD3P2 S3B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD3P3 S3B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD3N0 S3B RCODE0 D3X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD3N1 D3X1 RCODE1 D3X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD3N2 D3X2 R2B D3X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD3N3 D3X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD3IP S3 S3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD3IN S3 S3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 4 = 0100
XMD4P0 S4B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD4P1 S4B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD4P2 S4B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD4P3 S4B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD4N0 S4B R0B D4X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD4N1 D4X1 R1B D4X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD4N2 D4X2 RCODE2 D4X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD4N3 D4X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD4IP S4 S4B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD4IN S4 S4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 5 = 0101
XMD5P0 S5B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD5P1 S5B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD5P2 S5B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD5P3 S5B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD5N0 S5B RCODE0 D5X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD5N1 D5X1 R1B D5X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD5N2 D5X2 RCODE2 D5X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD5N3 D5X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD5IP S5 S5B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD5IN S5 S5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 6 = 0110
XMD6P0 S6B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD6P1 S6B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD6P2 S6B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD6P3 S6B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD6N0 S6B R0B D6X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD6N1 D6X1 RCODE1 D6X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD6N2 D6X2 RCODE2 D6X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD6N3 D6X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD6IP S6 S6B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD6IN S6 S6B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 7 = 0111
XMD7P0 S7B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD7P1 S7B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD7P2 S7B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD7P3 S7B R3B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD7N0 S7B RCODE0 D7X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD7N1 D7X1 RCODE1 D7X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD7N2 D7X2 RCODE2 D7X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD7N3 D7X3 R3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD7IP S7 S7B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD7IN S7 S7B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 8 = 1000
XMD8P0 S8B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD8P1 S8B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD8P2 S8B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD8P3 S8B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD8N0 S8B R0B D8X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD8N1 D8X1 R1B D8X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD8N2 D8X2 R2B D8X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD8N3 D8X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD8IP S8 S8B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD8IN S8 S8B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 9 = 1001
XMD9P0 S9B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD9P1 S9B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD9P2 S9B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD9P3 S9B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD9N0 S9B RCODE0 D9X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD9N1 D9X1 R1B D9X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD9N2 D9X2 R2B D9X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD9N3 D9X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD9IP S9 S9B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD9IN S9 S9B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 10 = 1010
XMD10P0 S10B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD10P1 S10B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD10P2 S10B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD10P3 S10B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD10N0 S10B R0B D10X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD10N1 D10X1 RCODE1 D10X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD10N2 D10X2 R2B D10X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD10N3 D10X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD10IP S10 S10B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD10IN S10 S10B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 11 = 1011
XMD11P0 S11B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD11P1 S11B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD11P2 S11B R2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD11P3 S11B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD11N0 S11B RCODE0 D11X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD11N1 D11X1 RCODE1 D11X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD11N2 D11X2 R2B D11X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD11N3 D11X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD11IP S11 S11B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD11IN S11 S11B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 12 = 1100
XMD12P0 S12B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD12P1 S12B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD12P2 S12B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD12P3 S12B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD12N0 S12B R0B D12X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD12N1 D12X1 R1B D12X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD12N2 D12X2 RCODE2 D12X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD12N3 D12X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD12IP S12 S12B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD12IN S12 S12B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 13 = 1101
XMD13P0 S13B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD13P1 S13B R1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD13P2 S13B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD13P3 S13B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD13N0 S13B RCODE0 D13X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD13N1 D13X1 R1B D13X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD13N2 D13X2 RCODE2 D13X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD13N3 D13X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD13IP S13 S13B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD13IN S13 S13B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 14 = 1110
XMD14P0 S14B R0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD14P1 S14B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD14P2 S14B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD14P3 S14B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD14N0 S14B R0B D14X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD14N1 D14X1 RCODE1 D14X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD14N2 D14X2 RCODE2 D14X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD14N3 D14X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD14IP S14 S14B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD14IN S14 S14B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
* tap 15 = 1111
XMD15P0 S15B RCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD15P1 S15B RCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD15P2 S15B RCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD15P3 S15B RCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4 pull-up
XMD15N0 S15B RCODE0 D15X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD15N1 D15X1 RCODE1 D15X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD15N2 D15X2 RCODE2 D15X3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD15N3 D15X3 RCODE3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4 stack
XMD15IP S15 S15B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; select
XMD15IN S15 S15B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; select
*
* ---- R1 tap switches: TG 16u / 32u: 294 Ohm at 0.6 V, 69 at 0.25 V, 96 at 0.95 V (DC run at tt):
* R1 moves by -2.5% at the window ends; a 4u / 8u TG was 1.17 kOhm at 0.6 V (13% of R1)
XMA0N A0 S0 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 0
XMA0P A0 S0B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 0
XMA1N A1 S1 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 1
XMA1P A1 S1B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 1
XMA2N A2 S2 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 2
XMA2P A2 S2B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 2
XMA3N A3 S3 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 3
XMA3P A3 S3B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 3
XMA4N A4 S4 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 4
XMA4P A4 S4B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 4
XMA5N A5 S5 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 5
XMA5P A5 S5B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 5
XMA6N A6 S6 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 6
XMA6P A6 S6B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 6
XMA7N A7 S7 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 7
XMA7P A7 S7B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 7
XMA8N A8 S8 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 8
XMA8P A8 S8B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 8
XMA9N A9 S9 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 9
XMA9P A9 S9B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 9
XMA10N A10 S10 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 10
XMA10P A10 S10B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 10
XMA11N A11 S11 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 11
XMA11P A11 S11B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 11
XMA12N A12 S12 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 12
XMA12P A12 S12B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 12
XMA13N A13 S13 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 13
XMA13P A13 S13B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 13
XMA14N A14 S14 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 14
XMA14P A14 S14B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 14
XMA15N A15 S15 N1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; R1 tap 15
XMA15P A15 S15B N1 VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; R1 tap 15
*
* ---- R3 tap switches: TG 8u / 16u: 587 Ohm at 0.6 V, 138 at 0.25 V, 192 at 0.95 V: R3 is 2.0 kOhm
* at VT = 0.6 V and ~1.6 kOhm at the window ends (the R3 C3 pole moves up, harmless)
XMB0N B0 S0 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 0
XMB0P B0 S0B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 0
XMB1N B1 S1 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 1
XMB1P B1 S1B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 1
XMB2N B2 S2 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 2
XMB2P B2 S2B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 2
XMB3N B3 S3 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 3
XMB3P B3 S3B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 3
XMB4N B4 S4 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 4
XMB4P B4 S4B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 4
XMB5N B5 S5 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 5
XMB5P B5 S5B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 5
XMB6N B6 S6 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 6
XMB6P B6 S6B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 6
XMB7N B7 S7 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 7
XMB7P B7 S7B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 7
XMB8N B8 S8 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 8
XMB8P B8 S8B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 8
XMB9N B9 S9 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 9
XMB9P B9 S9B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 9
XMB10N B10 S10 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 10
XMB10P B10 S10B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 10
XMB11N B11 S11 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 11
XMB11P B11 S11B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 11
XMB12N B12 S12 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 12
XMB12P B12 S12B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 12
XMB13N B13 S13 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 13
XMB13P B13 S13B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 13
XMB14N B14 S14 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 14
XMB14P B14 S14B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 14
XMB15N B15 S15 VTR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; R3 tap 15
XMB15P B15 S15B VTR VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; R3 tap 15
*
* ---- R_rep tap switches: twins of R1's
XMC0N C0 S0 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin of R1 tap 0
XMC0P C0 S0B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC1N C1 S1 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC1P C1 S1B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC2N C2 S2 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC2P C2 S2B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC3N C3 S3 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC3P C3 S3B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC4N C4 S4 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC4P C4 S4B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC5N C5 S5 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC5P C5 S5B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC6N C6 S6 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC6P C6 S6B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC7N C7 S7 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC7P C7 S7B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC8N C8 S8 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC8P C8 S8B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC9N C9 S9 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC9P C9 S9B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC10N C10 S10 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC10P C10 S10B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC11N C11 S11 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC11P C11 S11B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC12N C12 S12 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC12P C12 S12B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC13N C13 S13 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC13P C13 S13B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC14N C14 S14 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC14P C14 S14B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
XMC15N C15 S15 RREP VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1 ; twin
XMC15P C15 S15B RREP VDD sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; twin
.ends lpf
