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
*   one event: RSTN = NAND(DLXU, DLXD) falls when both delayed outputs are up; it resets SU
*   and SD through identical single pull-ups, and the same edge cuts both edge pulses (MUS3,
*   MDS3). So each side's edge pulse ends on the node that resets the other side, both outputs
*   fall together and UP less DN is the phase difference whatever the delay: gain Icp on both
*   sides of zero (no window where both outputs move).
*   blind time: EU is cleared only while RSTN is high; a REF edge that comes after the reset
*   has started stays armed and sets SU when RSTN rises, so an edge is lost only if it comes
*   before RSTN falls. FU and the clear stack are sized so that the lagging side's own arm
*   node is cleared before RSTN falls (~20 ps ahead at tt): a stale armed node would set its
*   side again when RSTN rises while its input is still high.
* Outputs: UPB = two inverters from SU, UP = three (UP lags UPB by one inverter, ~50 ps at
* tt); all four outputs drive only the cp_sw gates, with equal drivers on UP/UPB and DN/DNB.
* Edges of ~40 ps (10-90%) at the pump keep its charge slope near Icp; a slower UP pair
* (~110 ps through a transmission gate) made the UP-side slope 1.18 Icp.
* Default code DLY = 011. All sg13_lv, l = 0.13u unless noted; VDD 1.2 V. 60 MOS.
.subckt pfd REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS
*
* ================= UP half (REF) =================
* ---- arm node EU: precharged while REF is low, cleared once SU is set (unless resetting)
XMEUP EU REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; precharge while REF is low (5 ns: small)
XMEUC EU FU EU1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear when SU is set; 3u so the lagging side clears before RSTN falls
XMEUR EU1 RSTN EUS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; no clear during reset: a late edge waits, armed
XMEUN EUS REF VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear and keep only while REF is high (no fight with precharge)
XMEUK EU EUB EUS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeps EU low while REF stays high (leakage at 125 C)
XMEUIP EUB EU VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; EUB for the keeper: off at REF's edge, so no race
XMEUIN EUB EU VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; EUB inverter, minimum
* ---- storage node SU: set by the edge, reset by RSTN
XMUS1 SU REF SU1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; REF's edge at the top: one gate from REF to SU
XMUS2 SU1 EU SU2 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; armed (EU high): the edge pulse
XMUS3 SU2 RSTN VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; RSTN cuts the pulse as it resets: no set/reset fight
XMUR SU RSTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; reset, twin of MDR: both sides on one edge
XMFUP FU SU VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; FU = not SU, fast: clears EU, drives the keeper
XMFUN FU SU VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; FU inverter
XMUKP SU FU VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; keeper, idle side strong: the DC solution starts idle
XMUKN SU FU VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; keeper, weak: MUR wins at reset
* ---- outputs to cp_sw
XMU1P UPI SU VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; UPI: drives UPB's and UPJ's inverters
XMU1N UPI SU VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; UPI inverter
XMU2P UPJ UPI VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; UPJ: drives UP's inverter
XMU2N UPJ UPI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; UPJ inverter
XMUOP UP UPJ VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; UP: ~40 ps edges into cp_sw's 6u PMOS gate
XMUON UP UPJ VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; UP driver
XMUQP UPB UPI VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; UPB: UP's twin driver, same load
XMUQN UPB UPI VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; UPB driver
* ---- reset delay: DLXU rises into the switched load after SU falls
XMULP DLXU SU VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; pull-up: the ramp's current, sets the delay with the load
XMULN DLXU SU VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; pull-down: releases RSTN after the reset
XMUW0 DLXU DLY0 CU0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 0: adds 1 unit; passes the rising low half
XMUW1 DLXU DLY1 CU1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 1: adds 2 units
XMUW2 DLXU DLY2 CU2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 2: adds 4 units
XCU0 CU0 VSS cap_cmim w=1.15u l=1.15u m=1 ; 1 unit, ~2 fF: the smallest MIM (1.3 um2)
XCU1 CU1 VSS cap_cmim w=1.15u l=1.15u m=2 ; 2 units
XCU2 CU2 VSS cap_cmim w=1.15u l=1.15u m=4 ; 4 units
*
* ================= DN half (DIV), mirror of the UP half =================
XMEDP ED DIV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; precharge while DIV is low
XMEDC ED FD ED1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear when SD is set, before RSTN falls
XMEDR ED1 RSTN EDS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; no clear during reset
XMEDN EDS DIV VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; clear and keep only while DIV is high
XMEDK ED EDB EDS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; keeps ED low while DIV stays high
XMEDIP EDB ED VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; EDB for the keeper
XMEDIN EDB ED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; EDB inverter
XMDS1 SD DIV SD1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; DIV's edge at the top
XMDS2 SD1 ED SD2 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1 ; armed: the edge pulse
XMDS3 SD2 RSTN VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; RSTN cuts the pulse as it resets
XMDR SD RSTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; reset, twin of MUR
XMFDP FD SD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; FD = not SD
XMFDN FD SD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; FD inverter
XMDKP SD FD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; keeper, idle side strong
XMDKN SD FD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; keeper, weak
XMD1P DNI SD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; DNI: drives DNB's and DNJ's inverters
XMD1N DNI SD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; DNI inverter
XMD2P DNJ DNI VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; DNJ: drives DN's inverter
XMD2N DNJ DNI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; DNJ inverter
XMDOP DN DNJ VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; DN: same driver as UP
XMDON DN DNJ VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; DN driver
XMDQP DNB DNI VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; DNB: DN's twin driver
XMDQN DNB DNI VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; DNB driver
XMDLP DLXD SD VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; pull-up: the ramp's current
XMDLN DLXD SD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; pull-down: releases RSTN
XMDW0 DLXD DLY0 CD0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 0: 1 unit
XMDW1 DLXD DLY1 CD1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 1: 2 units
XMDW2 DLXD DLY2 CD2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; code bit 2: 4 units
XCD0 CD0 VSS cap_cmim w=1.15u l=1.15u m=1 ; 1 unit
XCD1 CD1 VSS cap_cmim w=1.15u l=1.15u m=2 ; 2 units
XCD2 CD2 VSS cap_cmim w=1.15u l=1.15u m=4 ; 4 units
*
* ================= the one reset event =================
XMRPU RSTN DLXU VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; release when UP's delay node falls
XMRPD RSTN DLXD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; release when DN's delay node falls
XMRNU RSTN DLXU RSTS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; UP delayed AND ...
XMRND RSTS DLXD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; ... DN delayed: one edge resets both sides
.ends pfd
