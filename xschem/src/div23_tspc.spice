* div23_tspc: 2/3 cell in TSPC latches on VDD, for cells 3 and 4 (CK up to ~1.2 GHz).
* Same logic as div23_cml, with static gates before the latches:
*   L1 (transparent CK high, n-TSPC): D = not (Q2 or Q4)  -> Q1
*   L2 (transparent CK low, p-TSPC) : D = Q1              -> Q2, OUT (buffered)
*   L3 (transparent CK high, n-TSPC): D = MI and Q2       -> Q3, MO (buffered), MOB
*   L4 (transparent CK low, p-TSPC) : D = Q3 and P        -> Q4
* MOB (appended port) is the complement of MO: cell 2's CML input takes MO and MOB.
* Devices 0.5u to 1u NMOS, twice that PMOS: FO4 ~25 ps; each latch ~50 ps, far inside the
* 0.4 ns half period of 1.2 GHz.
.subckt div23_tspc CK MI P OUT MO VDD VSS MOB
*
* ---- D1 = not (Q2 or Q4): NOR2 ----
XG1P1 G1A Q2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; series PMOS of the NOR, 2 x for the stack
XG1P2 D1 Q4 G1A VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; series PMOS of the NOR
XG1N1 D1 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; NOR pull-down
XG1N2 D1 Q4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; NOR pull-down
* ---- L1: n-TSPC latch D1 -> Q1 ----
XL1P1 A1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; stage 1 pull-up
XL1N1 A1 CK B1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 1 clocked pull-down
XL1N2 B1 D1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 1 data pull-down
XL1P2 Q1 A1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; stage 2 pull-up
XL1N3 Q1 CK C1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 2 clocked pull-down
XL1N4 C1 A1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 2 data pull-down
* ---- L2: p-TSPC latch Q1 -> Q2 ----
XL2P1 E2 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 1 clocked pull-up
XL2P2 A2 Q1 E2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 1 data pull-up
XL2N1 A2 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 1 pull-down
XL2P3 F2 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 2 clocked pull-up
XL2P4 Q2 A2 F2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 2 data pull-up
XL2N2 Q2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 pull-down
* ---- D3 = MI and Q2: NAND2 + inverter ----
XG3P1 G3 MI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; NAND pull-up
XG3P2 G3 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; NAND pull-up
XG3N1 G3 MI G3A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; NAND series pull-down, 2 x for the stack
XG3N2 G3A Q2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; NAND series pull-down
XG3P3 D3 G3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; inverter
XG3N3 D3 G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; inverter
* ---- L3: n-TSPC latch D3 -> Q3 ----
XL3P1 A3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; stage 1 pull-up
XL3N1 A3 CK B3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 1 clocked pull-down
XL3N2 B3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 1 data pull-down
XL3P2 Q3 A3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; stage 2 pull-up
XL3N3 Q3 CK C3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 2 clocked pull-down
XL3N4 C3 A3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stage 2 data pull-down
* ---- D4 = Q3 and P: NAND2 + inverter ----
XG4P1 G4 Q3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; NAND pull-up
XG4P2 G4 P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; NAND pull-up
XG4N1 G4 Q3 G4A VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; NAND series pull-down
XG4N2 G4A P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; NAND series pull-down
XG4P3 D4 G4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; inverter
XG4N3 D4 G4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; inverter
* ---- L4: p-TSPC latch D4 -> Q4 ----
XL4P1 E4 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 1 clocked pull-up
XL4P2 A4 D4 E4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 1 data pull-up
XL4N1 A4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 1 pull-down
XL4P3 F4 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 2 clocked pull-up
XL4P4 Q4 A4 F4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stage 2 data pull-up
XL4N2 Q4 A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 pull-down
* ---- output buffers ----
XB1P Q2B Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; OUT buffer, light load on Q2
XB1N Q2B Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; OUT buffer
XB2P OUT Q2B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ; OUT drives the next cell's clock (~15 fF)
XB2N OUT Q2B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; OUT driver
XB3P MOB Q3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; MOB: complement of MO
XB3N MOB Q3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; MOB driver
XB4P MO MOB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; MO drives DIV, p_latch and a CML gate
XB4N MO MOB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; MO driver
.ends div23_tspc
