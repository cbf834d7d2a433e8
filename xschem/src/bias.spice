* bias: beta multiplier with start-up, VMID, VCM and the tail bias nets
* Beta multiplier: MN1 (diode) and MN2 (4x, source resistor RS) under a 1:1 PMOS mirror;
*   I = 2 / (un Cox (W/L)1 RS^2) (1 - 1/sqrt(4))^2, ~20 uA with RS = 6 kOhm rppd (low TC).
* Outputs: PMOS mirrors (5 units = 100 uA) into a diode-connected unit NMOS
* (w=2u l=0.5u ng=1) on each IT_x net; the consuming blocks mirror that unit with m = k.
* EN low: PMOS gate PB to VDD, NMOS gate NB to VSS, start-up held off: no current.
* Start-up: while NB is low, a skewed inverter turns MST on, which pulls PB down; once NB
* rises past ~0.35 V the inverter turns MST off.
* VMID = VDD/2 from two equal rppd (12 kOhm each, 50 uA); VCM = 0.75 VDD (0.9 V at 1.2 V) from
* 6k / 18k rppd, for the divider's CML input (through the followers' series capacitors).
* Both dividers are decoupled by cap_cmim and always on. VCC: no device in this cut.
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
* ---- outputs: 5 units each (100 uA) into the unit diodes
XMOR IT_RING PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=5 ; 100 uA
XMDR IT_RING IT_RING VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the ring's tails
XMOC IT_CML PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=5 ; 100 uA
XMDC IT_CML IT_CML VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the CML tails
XMOB IT_BUF PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=5 ; 100 uA
XMDB IT_BUF IT_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; unit diode, mirrored by the output buffer
*
* ---- VMID and VCM
XRM1 VDD VMID VSS rppd w=1u l=45.5u b=0 m=1 ; 12 kOhm: VMID = VDD/2, 6 kOhm source
XRM2 VMID VSS VSS rppd w=1u l=45.5u b=0 m=1 ; 12 kOhm, twin of XRM1
XCM VMID VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF: corner at 27 MHz, filters VDD noise
XRC1 VDD VCM VSS rppd w=1u l=22.6u b=0 m=1 ; 6 kOhm
XRC2 VCM VSS VSS rppd w=1u l=68.3u b=0 m=1 ; 18 kOhm: VCM = 0.75 VDD
XCC VCM VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF decoupling
.ends bias
