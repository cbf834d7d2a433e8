* pfd: precharged phase-frequency detector, DOWN resets UP and UP resets DOWN in one event
* Principle after "A design of PLL for low jitter and fast locking time" (Oh, Kim, Woo, Sung),
* section 2, second proposal: a precharged node per input is armed while the input is low
* and fires only at its rising edge, and the other output, delayed, resets the output (DOWN,
* not the feedback edge, resets UP), so the range is -2 pi to +2 pi.
* Reset delay after "Design of phase frequency detector with a novel delay unit" (Jiang, Huang,
* Ye), section 2.2: a minimum reset pulse set by a 3-bit code, delay growing linearly with the
* code; here the code switches load, not a path: DLY0..2 gate NMOS switches to 1, 2 and 4 unit
* MIM capacitors on each delay node DLX, so no gate is in series inside the reset loop.
* Per side (UP shown; DN mirrors it with DIV): storage node SU, low = UP on.
*   edge: EU is precharged high while REF is low; REF's rise with EU high discharges SU through
*   MUS1-3 (one gate from the edge). FU = not SU clears EU once SU is set, and the keeper
*   gated by FU (strong to VDD, weak to VSS) holds SU until reset.
*   delay: DLXU = not SU through a strong pull-up into the switched load (the code's ramp).
*   one event: RSTN = NAND(DLXU, DLXD) (two stacks, inputs in both orders) falls when both
*   delayed outputs are up; it resets SU and SD through identical single pull-ups, and the
*   same edge cuts both edge pulses (MUS3, MDS3). So each side's edge pulse ends on the node
*   that resets the other side, both outputs fall together and UP less DN is the phase
*   difference whatever the delay: gain Icp on both sides of zero (no window where both
*   outputs move).
*   blind time: EU is cleared only while RSTN is high and only from the input delayed by two
*   inverters (RFD, DVD); a REF edge that comes after the reset has started, or so shortly
*   before RSTN falls that its delayed copy has not yet cleared EU, stays armed and sets SU
*   when RSTN rises. On the lagging side the clear waits for FD (input, set stack, inverter),
*   which comes after the delayed input (ss_cold: DVD 30 ps before FD), so the delay costs
*   that side nothing, while a new edge of the leading input gets the two inverters' time
*   before its clear starts. The lagging side's
*   own arm node must still be low enough when RSTN rises (a stale armed node would set that
*   side again while its input is high): in scratch runs of bench detpump's blind deck (keeper
*   NMOS at l = 0.5u) it is near VDD/2 when RSTN falls and 0.01 to 0.42 V when RSTN rises over the five corners (the
*   keeper then finishes it; the cell before this change: 0.45 V at ss_cold). notes/pfd-blind.md.
*   The release path (reset PMOS, delay-node pull-down, NAND pull-ups) is sized for a short
*   reset pulse: an edge kept through the reset sets its side only when RSTN rises.
* Outputs: each side's VT switch turns on one inverter before its DUMP switch turns off, so
* the pump's source node never floats while it feeds VT: UPB (PMOS VT switch) = two inverters
* from SU, UP (PMOS DUMP switch) = three; DN (NMOS VT switch) = three inverters from SD, DNB
* (NMOS DUMP switch) = four (DNK). The one-inverter gap at each pulse's end falls on the DUMP
* side. (The first cut took DNB from two inverters and DN from three: the DN source floated for
* one inverter at each pulse's start and its recovery made the DN-side charge slope 1.12 Icp,
* bench detpump at tt.) The drivers (16u / 8u) and the taper before them are sized for
* cp_sw's 4.5x switches (~40 fF a PMOS gate); all four outputs drive only the cp_sw gates,
* with equal loads on UP/UPB and DN/DNB. UPB's driver is smaller than UP's (10u / 4u): its
* slower fall turns the VT switch on more gently and it loads UPI less (UP-side charge slope
* 1.13 -> 1.02 Icp at tt with the other changes of notes/pfd-blind.md, bench detpump).
* Default code DLY = 011. All sg13_lv, l = 0.13u unless noted; VDD 1.2 V. 72 MOS.
.subckt pfd REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS
*
* ================= UP half (REF) =================
* ---- arm node EU: precharged while REF is low, cleared once SU is set (unless resetting)
XMEUP EU REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; precharge while REF is low (5 ns: small)
XMEUC EU FU EU1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear when SU is set; 3u: the lagging side's clear must be well on before RSTN falls
XMEUR EU1 RSTN EUS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; no clear during reset: a late edge waits, armed; 2u (not 3u) lightens RSTN
XMEUN EUS RFD VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear and keep only while delayed REF is high: a new edge's clear waits two inverters
XMEUK EU EUB EUS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeps EU low while delayed REF stays high (leakage at 125 C)
XMEUIP EUB EU VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; EUB for the keeper: off at REF's edge, so no race
XMEUIN EUB EU VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; EUB inverter, minimum
XMRAP RFA REF VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; RFA = not REF, small: little load on REF
XMRAN RFA REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; RFA inverter
XMRBP RFD RFA VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; RFD = REF delayed ~ as FU is after REF (set stack, FU)
XMRBN RFD RFA VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; RFD inverter (drives the 3u clear gate)
* ---- storage node SU: set by the edge, reset by RSTN
XMUS1 SU REF SU1 VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; REF's edge at the top: one gate from REF to SU
XMUS2 SU1 EU SU2 VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; armed (EU high): the edge pulse
XMUS3 SU2 RSTN VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; RSTN cuts the pulse as it resets: no set/reset fight
XMUR SU RSTN VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1 ; reset, twin of MDR: both sides on one edge; 3.5u for a short reset pulse
XMFUP FU SU VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; FU = not SU, fast: clears EU, drives the keeper
XMFUN FU SU VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; FU inverter
XMUKP SU FU VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; keeper, idle side strong: the DC solution starts idle
XMUKN SU FU VSS VSS sg13_lv_nmos w=0.15u l=0.75u ng=1 m=1 ; keeper, weak: MUR wins at reset; l=0.75u (0.5u: bench detpump's blind deck found UP on at DC at ff_hot)
* ---- outputs to cp_sw
XMU1P UPI SU VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1 ; UPI: drives UPB's driver and UPJ (fan-out ~4); a weaker UPI bent the UP-side gain (1.22 Icp at 2u)
XMU1N UPI SU VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; UPI inverter
XMU2P UPJ UPI VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1 ; UPJ: drives UP's driver (fan-out 4)
XMU2N UPJ UPI VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; UPJ inverter
XMUOP UP UPJ VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; UP: ~40 fF of cp_sw's 27u PMOS gate
XMUON UP UPJ VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ; UP driver
XMUQP UPB UPI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1 ; UPB: same load as UP, smaller driver: UPI drives UP's path faster
XMUQN UPB UPI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; UPB driver; a slower fall (VT switch on) bent the UP-side slope less (8u: 1.13 Icp)
* ---- reset delay: DLXU rises into the switched load after SU falls
XMULP DLXU SU VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; pull-up: the ramp's current, sets the delay with the load
XMULN DLXU SU VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; pull-down: releases RSTN after the reset (2u: no DC solution found at ss_cold)
XMUW0 DLXU DLY0 CU0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 0: adds 1 unit; passes the rising low half
XMUW1 DLXU DLY1 CU1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 1: adds 2 units
XMUW2 DLXU DLY2 CU2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 2: adds 4 units
XCU0 CU0 VSS cap_cmim w=1.15u l=1.15u m=1 ; 1 unit, ~2 fF: the smallest MIM (1.3 um2)
XCU1 CU1 VSS cap_cmim w=1.15u l=1.15u m=2 ; 2 units
XCU2 CU2 VSS cap_cmim w=1.15u l=1.15u m=4 ; 4 units
*
* ================= DN half (DIV), mirror of the UP half =================
XMEDP ED DIV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; precharge while DIV is low
XMEDC ED FD ED1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear when SD is set, twin of MEUC
XMEDR ED1 RSTN EDS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; no clear during reset
XMEDN EDS DVD VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear and keep only while delayed DIV is high
XMEDK ED EDB EDS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeps ED low while delayed DIV stays high
XMEDIP EDB ED VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; EDB for the keeper
XMEDIN EDB ED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; EDB inverter
XMVAP DVA DIV VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; DVA = not DIV, twin of RFA
XMVAN DVA DIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; DVA inverter
XMVBP DVD DVA VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; DVD = DIV delayed, twin of RFD
XMVBN DVD DVA VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; DVD inverter
XMDS1 SD DIV SD1 VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; DIV's edge at the top
XMDS2 SD1 ED SD2 VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; armed: the edge pulse
XMDS3 SD2 RSTN VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; RSTN cuts the pulse as it resets
XMDR SD RSTN VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1 ; reset, twin of MUR
XMFDP FD SD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; FD = not SD
XMFDN FD SD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; FD inverter
XMDKP SD FD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; keeper, idle side strong
XMDKN SD FD VSS VSS sg13_lv_nmos w=0.15u l=0.75u ng=1 m=1 ; keeper, weak, twin of MUKN
XMD1P DNI SD VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1 ; DNI: twin of UPI, so SD carries SU's load
XMD1N DNI SD VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; DNI inverter
XMD2P DNJ DNI VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1 ; DNJ: drives DN's driver and DNK
XMD2N DNJ DNI VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; DNJ inverter
XMD3P DNK DNJ VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1 ; DNK: one inverter more for DNB, so DN (VT switch) turns on before DNB turns the DUMP switch off
XMD3N DNK DNJ VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; DNK inverter
XMDOP DN DNJ VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; DN: same driver as UP
XMDON DN DNJ VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ; DN driver
XMDQP DNB DNK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 ; DNB: DN's twin driver, from DNK
XMDQN DNB DNK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 ; DNB driver
XMDLP DLXD SD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; pull-up: the ramp's current
XMDLN DLXD SD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; pull-down: releases RSTN, twin of MULN
XMDW0 DLXD DLY0 CD0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 0: 1 unit
XMDW1 DLXD DLY1 CD1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 1: 2 units
XMDW2 DLXD DLY2 CD2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 2: 4 units
XCD0 CD0 VSS cap_cmim w=1.15u l=1.15u m=1 ; 1 unit
XCD1 CD1 VSS cap_cmim w=1.15u l=1.15u m=2 ; 2 units
XCD2 CD2 VSS cap_cmim w=1.15u l=1.15u m=4 ; 4 units
*
* ================= the one reset event =================
XMRPU RSTN DLXU VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; release when UP's delay node falls; 3u: a kept edge sets its side only once RSTN is up
XMRPD RSTN DLXD VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; release when DN's delay node falls (4u: no DC solution by gmin at ss_cold)
XMRNU RSTN DLXU RSTS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; UP delayed AND ... (stack 1: DLXU on top)
XMRND RSTS DLXD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; ... DN delayed: one edge resets both sides
XMRNU2 RSTN DLXD RSTT VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; stack 2, the order swapped: the NAND's delay is the same whichever delay node rises last
XMRND2 RSTT DLXU VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; (one stack alone bent the charge slope near zero offset)
.ends pfd
