* bias: beta multiplier with start-up as the core, V/R tail references, VMID and VCM
* Core: MN1 (diode) and MN2 (4x, source resistor RS) under a 1:1 PMOS mirror;
*   I = 2 / (un Cox (W/L)1 RS^2) (1 - 1/sqrt(4))^2, ~20 uA with RS = 6 kOhm rppd. It tracks
*   mobility (65 to 109 uA a unit over the corners when it fed the tails), so it now only
*   starts the cell and biases the OTA's tail.
* Tail references (V/R): the OTA (PMOS pair, NMOS mirror load) holds VQ = VMID/2 = VDD/4 across
*   RREF (rppd, 3 kOhm) through the pass device MPR: I_ref = VQ / RREF = 100 uA at tt. The
*   outputs are copies of MPR (same gate PG, same unit) into a diode-connected unit NMOS
*   (w=2u l=0.5u ng=1) on each IT_x net; the consuming blocks mirror that unit with m = k.
*   Every load is rppd, so a swing k I_ref R_L = k (VMID/2) R_L / RREF is VMID times a
*   resistor ratio of one resistor type, whatever the MOS corner.
*   VQ = 0.3 V sits where a PMOS pair has room down to VDD 1.14 V (source ~0.85 V, tail
*   0.29 V); VMID itself (0.6 V) would leave the pair's tail no headroom.
* Loop: the pair's diode side takes the feedback VRF, so a rising VRF lifts PG and turns MPR
*   down (negative); PG carries every mirror gate and CPG (dominant pole), VRF is 3 kOhm on
*   a few fF (far pole).
* EN low: PB and PG to VDD, NB to VSS, start-up held off: no tail current anywhere.
* Start-up: while NB is low, a skewed inverter turns MST on, which pulls PB down; once NB
* rises past ~0.35 V the inverter turns MST off. The OTA starts with VRF at 0 (its diode side
* fully on), which pulls PG down and turns MPR on.
* VMID = VDD/2 from rppd (12 kOhm over 6 + 6 kOhm, tap VQ = VDD/4); VCM = 0.75 VDD (0.9 V at
* 1.2 V) from 6k / 18k rppd, for the divider's CML input (through the followers' series
* capacitors). Both strings are decoupled by cap_cmim and always on. VCC: no device.
.subckt bias EN IT_RING IT_CML IT_BUF VMID VCM VDD VCC VSS
*
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; static enable inverter
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static enable inverter
*
* ---- core
XMP3 PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 ; mirror diode, long for ro and matching
XMP4 NB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 ; mirror output into MN1
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; W/L = 2: Vov ~0.2 V at 20 uA
XMN2 PB NB SR VSS sg13_lv_nmos w=2u l=1u ng=1 m=4 ; K = 4
XRS SR VSS VSS rppd w=1u l=22u b=0 m=1 ; RS ~6 kOhm: sets 20 uA
XCPB PB VDD cap_cmim w=10u l=10u m=1 ; 0.15 pF: holds PB against VDD steps
*
* ---- enable and start-up
XMOFP PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; EN low: PB to VDD
XMOFN NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; EN low: NB to VSS
XMSUE SUA ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; start-up inverter supply, on when EN high
XMSUP STG NB SUA VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; weak pull-up: STG high only while NB is low
XMSUN STG NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; strong pull-down once NB is up
XMSUD STG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; EN low: start-up off
XMST PB STG VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; start-up: pulls PB down (a few uA)
*
* ---- OTA: holds VRF at VQ
XMOT OT PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=5 ; tail: five core units, ~100 uA, to slew PG's ~0.35 pF
XMO1 OA VRF OT VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; diode side takes the feedback; wide for a low Vgs at VQ 0.3 V
XMO2 PG VQ OT VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; output side at the reference VQ
XMO3 OA OA VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; mirror load, long for matching
XMO4 PG OA VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; mirror load
XCPG PG VDD cap_cmim w=10u l=10u m=1 ; 0.15 pF with the mirror gates (~0.2 pF): dominant pole, holds PG to VDD's steps
XMOFG PG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; EN low: PG to VDD, every tail off
*
* ---- V/R reference: MPR carries VQ / RREF
XMPR VRF PG VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 ; 5 units; W/L 5 keeps PG above ~0.45 V at ss_hot (OTA load saturated); 25 um2 of gate on PG in all, so the OTA slews PG in ~3 ns
XRREF VRF VSS VSS rppd w=1u l=11.2u b=0 m=1 ; 3 kOhm: 0.3 V / 3 kOhm = 100 uA
*
* ---- outputs: copies of MPR (100 uA) into the unit diodes
XMOR IT_RING PG VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 ; 100 uA
XMDR IT_RING IT_RING VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the ring's tails
XMOC IT_CML PG VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 ; 100 uA
XMDC IT_CML IT_CML VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the CML tails
XMOB IT_BUF PG VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 ; 100 uA
XMDB IT_BUF IT_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the output buffer
XMZR IT_RING ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; EN low: gate to VSS (a floating unit gate let the 30x tails draw 0.16 mA at ff_hot)
XMZC IT_CML ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; EN low: gate to VSS
XMZB IT_BUF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; EN low: gate to VSS
*
* ---- VMID, VQ and VCM
XRM1 VDD VMID VSS rppd w=1u l=45.5u b=0 m=1 ; 12 kOhm: VMID = VDD/2, 6 kOhm source
XRM2 VMID VQ VSS rppd w=1u l=22.6u b=0 m=1 ; 6 kOhm, half of XRM1's twin
XRM3 VQ VSS VSS rppd w=1u l=22.6u b=0 m=1 ; 6 kOhm: VQ = VDD/4
XCM VMID VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF: corner at 27 MHz, filters VDD noise
XCQ VQ VSS cap_cmim w=10u l=10u m=1 ; 0.15 pF: keeps the OTA's reference quiet
XRC1 VDD VCM VSS rppd w=1u l=22.6u b=0 m=1 ; 6 kOhm
XRC2 VCM VSS VSS rppd w=1u l=68.3u b=0 m=1 ; 18 kOhm: VCM = 0.75 VDD
XCC VCM VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF decoupling
.ends bias
