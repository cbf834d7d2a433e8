* cml2cmos: CML (cell 2's output, ~0.6 V to ~1.2 V a side, common mode ~0.9 V) to CMOS on
* VDD; OUT follows INP.
* DC-coupled comparator: an NMOS pair on INP/INN with a resistor tail steers its whole current
* to one side for any input of more than ~0.2 V differential; each side's current enters a
* PMOS diode. INP's side is mirrored straight onto Z (pulls up); INN's side is mirrored
* through an NMOS mirror onto Z (pulls down), so Z swings rail to rail and holds its level as
* long as the input does, with no threshold to relax to (the symmetric OTA used open loop).
* Two inverters restore the edges (Z is in phase with INP; OUT too).
* A single mirror-load pair was not used: its output cannot fall below the tail node plus the
* pair's drain-source drop, which leaves its low level within ~0.1 to 0.2 V of an inverter's
* threshold (estimate, not simulated).
* The tail is a resistor (no bias port on this cell): the tail node is the higher input less
* the on device's Vgs, 0.22 to 0.30 V at ss_cold and 0.38 to 0.42 V at ff_hot (probes of the
* divider deck), ~100 to ~180 uA.
* The previous cut (an AC-coupled inverter held at its threshold by a feedback resistor)
* relaxed to its threshold in ~0.5 ns while cell 2's output held a level through a swallow
* (~3 ns) and chattered at ff_hot; the first cut (Bazes pair) gave no output at ss_cold
* (notes/div-converter.md).
* Sized for ~1.2 GHz into ~20 fF (a TSPC cell's clock and wire).
.subckt cml2cmos INP INN OUT VDD VSS
XRT T VSS VSS rppd w=1u l=8u b=0 m=1 ; tail ~2.3 kOhm: 0.2 to 0.4 V tail node, ~100 to ~180 uA
XM1 DA INP T VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; pair: steers fully at ~0.2 V differential; ~5 fF on each of cell 2's outputs
XM2 DB INN T VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; pair
XMPA DA DA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; diode, INP's side: wide, so its drop (~|Vt|) leaves the pair headroom at ss_cold
XMPB DB DB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; diode, INN's side
XMPZ Z DA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; 1:1 mirror of INP's side: pulls Z up
XMPC DC DB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; 1:1 mirror of INN's side into the NMOS mirror
XMNC DC DC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; NMOS diode
XMNZ Z DC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; 1:1: pulls Z down when INN is high
XMN2 OB Z VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; first inverter: squares Z's edges
XMP2 OB Z VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; first inverter
XMN3 OUT OB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; output inverter, drives a TSPC cell and wire
XMP3 OUT OB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; output inverter
.ends cml2cmos
