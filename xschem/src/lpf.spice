* lpf: third-order passive loop filter; R1 C1 set by a bottom-plate-switched binary C1 bank
* VT (pump node, C2) -- R1 -- N1 -- C1 -- VSS ; VT -- R3 -- VTR (C3, the ring's tuning node);
* R_rep from RREP to VSS (cp_core holds RREP at VMID: Icp = k VMID / R_rep, k = 1.875).
* R1, R3 and R_rep are fixed rsil, w = 1u (R = 6.863 Ohm/um x l + 9.0 Ohm at tt, DC runs): no
* switch in any resistor, so none sits at mid-rail. R1 C1 is calibrated by C1 alone.
* Code: C1 = (9 + 2 RCODE) x 1.2 pF at tt, RCODE3..0 binary: 10.8 pF at 0000, 30.0 pF at 1000,
* 46.8 pF at 1111, steps of 2.4 pF (8% of 30 pF); a higher code is a longer R1 C1. Every
* switched plate is a 1.2 pF cap_cmim unit (28.23 um square), 30 of them in 2/4/8/16, so the
* binary ratios hold at every corner; the fixed 9 units are 1% smaller, R1's end on N1 and the
* off drains making up the rest. Why 9 + 2 code: R1 C1 spreads 0.614 x (ff_cold: rsil 0.683 x,
* cmim 0.90 x) to 1.638 x (ss_hot: 1.489 x, 1.10 x), so with 1000 at 30 pF C1 must reach
* 30 / 1.638 = 18.3 pF and 30 / 0.614 = 48.8 pF. A linear bank has its coarsest relative step
* at its small end; this step keeps the best code within 5% of nominal over the whole 0.61 x
* to 1.64 x span but for 1.38 to 1.40 x and 1.54 to 1.58 x (6.2% at worst, near C1 = 19 pF,
* where one step is 12%); a 2.32 pF step would give 6.0% at worst but leave ff_cold at -5.3%.
* Bench lpf (schematic): best code 1000 at tt (+0.2%), 0011 at ss_hot (-1.4%), 1111 at
* ff_cold (-3.9%, the top of the bank).
* Switches: sg13_lv_nmos at the bottom plates, sources on VSS, gates straight from RCODEk (a high
* bit adds its segment; no inverter, no decoder). An on switch sees Vgs = VDD and Vds ~ 0
* whatever VT, so neither it nor R1 C1 moves with the filter's bias. 860 Ohm um at ss_hot, 530
* at ff_cold (DC runs, l = 0.13u); width in proportion to the segment, so every segment has
* one pole: 102 MHz at ss_hot, 154 at tt, 204 at ff_cold (bench lpf), 22x the 4.6 MHz
* bandwidth or more; the switches lengthen R1 C1 by 0.25% (same bench).
* What an off switch leaves: its drain, 0.73 fF/um at 0 V (16 fF for all four), in series with
* its segment, so 0000 is 10.8 pF; and its leakage (250 nA at 0.6 V for all 22.5 um at ff_hot,
* DC run), which holds the floating bottom plate at VSS in DC and brings an off segment's
* capacitance back below 6.4 kHz at ff_hot (0.2 kHz at ss_hot, bench lpf): 90x under the
* zero at 590 kHz. An off plate follows N1's moves from where it settled; if N1 falls by more
* than ~0.3 V faster than that, the plate goes below VSS and the switch conducts in reverse
* (17 uA at -0.2 V, ff_hot), which holds it there: nothing in lock (N1 moves by mV a cycle and
* tens of mV with the spread); after a large step down, part of the off segments' C joins C1
* while N1 keeps falling. The bottom plate's own parasitic (Metal5 to substrate) is not in the
* kit's cap_cmim model; it comes with extraction, and an on switch shorts it to VSS.
.subckt lpf VT RCODE3 RCODE2 RCODE1 RCODE0 RREP VDD VSS VTR
*
* ---- resistors (rsil w = 1u, body VSS)
XR1 VT N1 VSS rsil w=1u l=1310.1u b=0 m=1 ; R1 9.00 kOhm at tt, fixed: zero at 590 kHz with C1 30 pF
XR3 VT VTR VSS rsil w=1u l=290.1u b=0 m=1 ; R3 2.00 kOhm at tt, fixed: pole with C3 ~80 MHz
XRREP RREP VSS VSS rsil w=1u l=1287.0u b=0 m=1 ; R_rep 8841 Ohm at tt: the former string's value at code 1000 (Icp unchanged); R1's width, so Icp R1 is a ratio
*
* ---- C1: 9 fixed units + binary switched units, 1.2 pF each (28.23 um square)
XC1F N1 VSS cap_cmim w=28.1u l=28.1u m=9 ; fixed 10.70 pF (+ 0.10 pF of R1's end and the off drains = 10.8): code 0000 = 0.36 x
XC1B0 N1 BP0 cap_cmim w=28.23u l=28.23u m=2 ; 2.4 pF, bit 0 (LSB): 8% of C1 at 1000
XC1B1 N1 BP1 cap_cmim w=28.23u l=28.23u m=4 ; 4.8 pF, bit 1
XC1B2 N1 BP2 cap_cmim w=28.23u l=28.23u m=8 ; 9.6 pF, bit 2
XC1B3 N1 BP3 cap_cmim w=28.23u l=28.23u m=16 ; 19.2 pF, bit 3 (MSB)
*
* ---- bottom-plate switches: width in proportion to the segment (Ron C alike: one pole, 102 MHz
* at ss_hot); gate from RCODEk (rail-side drive, no inverter: a high bit adds its segment)
XMS0 BP0 RCODE0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; 573 Ohm at ss_hot x 2.4 pF
XMS1 BP1 RCODE1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; 286 Ohm x 4.8 pF
XMS2 BP2 RCODE2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 ; 143 Ohm x 9.6 pF
XMS3 BP3 RCODE3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 ; 72 Ohm x 19.2 pF
*
* ---- C2, C3 (cap_cmim, ~1.5 fF/um2); the rsil ends add their own capacitance on VT and VTR
XC2 VT VSS cap_cmim w=24.31u l=24.31u m=1 ; 0.89 pF + 0.11 pF of R1's and R3's ends = C2 1.00 pF: C1/C2 = 30
XC3 VTR VSS cap_cmim w=25.53u l=25.53u m=1 ; 0.98 pF + 0.02 pF of R3's end = C3 1.00 pF; with R3 2 kOhm: pole ~80 MHz (>= 8 fc with the ring's varactors added)
.ends lpf
