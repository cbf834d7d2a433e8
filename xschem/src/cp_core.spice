* cp_core: charge-pump current sources, bleed, dump buffer and preset
* Icp = k VMID / R_rep: an OTA holds RREP (the rsil replica of R1 in lpf, same code) at VMID
* by driving the gate PG of a cascoded PMOS reference leg; the UP source and a copy leg share
* PG, so Icp R1 is a ratio of resistors times VMID. k = 1.875 (output unit 7.5u over reference
* unit 4u, same length): 0.6 V / 9 kOhm = 66.7 uA -> Icp = 125 uA at TRIM = 7.5.
* Trim, geometric without a decoder: the reference leg has 36 + (15 - TRIM) units, the UP and
* copy legs 36 + TRIM units (binary segments 1, 2, 4, 8 switched at their gates), so
*   Icp / Icp(7.5) = (36 + TRIM) / (51 - TRIM)
* = 0.706 at 0000, 1.023 at 1000, 1.417 at 1111, within 0.3% of 2^((TRIM - 7.5) / 15)
* (steps 4.7%). TRIM = 1000 = 1.023 x.
* DN: the copy leg feeds a wide-swing NMOS diode; the DN sink mirrors it 1:1 (47 units).
* Bleed: 2 of the same NMOS units (2 / 47 = 4.26% of Icp), sinking from VT, tracks the trim.
* Headroom: VT up to 0.95 V on 1.14 V leaves 0.19 V for mirror + cascode + switch; mirror
* and cascode run near weak inversion (~0.38 uA/um at L = 0.5u); mirror Vds ~0.1 V at tt.
* Dump buffer: unity gain, complementary input pairs (an NMOS pair alone fails at VT = 0.25 V,
* a PMOS pair at 0.95 V), one stage, 2 pF on DUMP as its dominant pole; sources or sinks up
* to ~80 uA, the rest of a 125 uA step comes from the 2 pF for the ~0.5 ns of a pulse.
* PRESET high: the buffer follows VMID instead of VT, and DUMP is tied to VT.
* Op-amp tails from an rppd-fed NMOS diode (starts without the loop).
.subckt cp_core VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD VSS
*
* ---- control inverters (static)
XMT0P T0B TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static, minimum
XMT0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static, minimum
XMT1P T1B TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static, minimum
XMT1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static, minimum
XMT2P T2B TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static, minimum
XMT2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static, minimum
XMT3P T3B TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; static, minimum
XMT3N T3B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; static, minimum
XMPRP PRB PRESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; drives the preset TG gates
XMPRN PRB PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives the preset TG gates
*
* ---- segment gate switches: PUk = PG when TRIMk = 1 (output side), PRk = PG when TRIMk = 0
* (reference side); a deselected segment's gate is pulled to VDD. Static, so small.
XMGU0N PU0 TRIM0 PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGU0P PU0 T0B PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGU0H PU0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGU1N PU1 TRIM1 PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGU1P PU1 T1B PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGU1H PU1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGU2N PU2 TRIM2 PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGU2P PU2 T2B PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGU2H PU2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGU3N PU3 TRIM3 PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGU3P PU3 T3B PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGU3H PU3 TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGR0N PR0 T0B PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGR0P PR0 TRIM0 PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGR0H PR0 T0B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGR1N PR1 T1B PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGR1P PR1 TRIM1 PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGR1H PR1 T1B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGR2N PR2 T2B PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGR2P PR2 TRIM2 PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGR2H PR2 T2B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
XMGR3N PR3 T3B PG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; gate TG, static
XMGR3P PR3 TRIM3 PG VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; gate TG, static
XMGR3H PR3 T3B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; segment off: gate to VDD
*
* ---- reference leg: 36 + (15 - TRIM) units of 4u / 0.5u, cascoded into RREP (0.6 V)
XMR0 XR PG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=36 ; fixed part; 1.53 uA a unit at TRIM 7.5
XMR1 XR PR0 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; segment 1, on when TRIM0 = 0
XMR2 XR PR1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=2 ; segment 2, on when TRIM1 = 0
XMR3 XR PR2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=4 ; segment 4, on when TRIM2 = 0
XMR4 XR PR3 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=8 ; segment 8, on when TRIM3 = 0
XMRC RREP VPC XR VDD sg13_lv_pmos w=8u l=0.25u ng=1 m=13 ; cascode at the UP cascode's density, so XR = XU
*
* ---- UP source: 36 + TRIM units of 7.5u / 0.5u, cascoded, drain IUP (to cp_sw)
XMU0 XU PG VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=36 ; fixed part; 2.87 uA a unit, Vds ~0.08 V
XMU1 XU PU0 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=1 ; segment 1, on when TRIM0 = 1
XMU2 XU PU1 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=2 ; segment 2
XMU3 XU PU2 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=4 ; segment 4
XMU4 XU PU3 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=8 ; segment 8
XMUC IUP VPC XU VDD sg13_lv_pmos w=8u l=0.25u ng=1 m=24 ; cascode, 192u/0.25u for ~0.08 V at 177 uA
*
* ---- copy leg (twin of the UP source) into the NMOS wide-swing diode NREF
XMC0 XC PG VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=36 ; twin of XMU0
XMC1 XC PU0 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=1 ; twin of XMU1
XMC2 XC PU1 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=2 ; twin of XMU2
XMC3 XC PU2 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=4 ; twin of XMU3
XMC4 XC PU3 VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=8 ; twin of XMU4
XMCC NREF VPC XC VDD sg13_lv_pmos w=8u l=0.25u ng=1 m=24 ; twin of XMUC
*
* ---- NMOS: wide-swing diode (gate NREF), DN sink 1:1, bleed 2/47
XMNR NR NREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=47 ; reference, 2.66 uA a unit, Vds ~0.08 V
XMNRC NREF VNC NR VSS sg13_lv_nmos w=4u l=0.25u ng=1 m=12 ; cascode of the diode
XMND ND NREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=47 ; DN sink, twin of XMNR
XMNDC IDN VNC ND VSS sg13_lv_nmos w=4u l=0.25u ng=1 m=12 ; DN cascode, drain IDN (to cp_sw)
XMNB NB NREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2 ; bleed: 2 units = 4.26% of Icp
XMNBC VT VNC NB VSS sg13_lv_nmos w=4u l=0.25u ng=1 m=1 ; bleed cascode (density 1/2 of the others: headroom is ample at VT >= 0.25 V)
*
* ---- cascode gate biases, from PG (uncascoded legs, so they start with the OTA)
XMS1 NS PG VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=4 ; ~11.5 uA bias leg
XMS2 NS NS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ; diode
XMS3 VPC NS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ; sinks ~11.5 uA from the VPC diode
XMPV VPC VPC VDD VDD sg13_lv_pmos w=3u l=0.25u ng=1 m=1 ; ~7x the cascode density: mirror Vds 0.13 V at tt
XMS4 VNC PG VDD VDD sg13_lv_pmos w=7.5u l=0.5u ng=1 m=4 ; ~11.5 uA into the VNC diode
XMNV VNC VNC VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; ~9x the NMOS cascode density: mirror Vds 0.10 V at tt
*
* ---- OTA tails: rppd from VDD into an NMOS diode, ~10 uA
XRTB VDD TB VSS rppd w=0.5u l=124u b=0 m=1 ; (1.2 - 0.55) V / 65 kOhm = 10 uA
XMTB TB TB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; tail reference diode, long for matching
*
* ---- OTA holding RREP at VMID: NMOS pair (CM 0.6 V), PMOS mirror, output PG
XMA5 AT TB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 ; tail 2.5 uA: gm ~60 uS, PG's ~5 pF gives ~20 MHz crossing
XMA1 OA1 RREP AT VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 ; + input (RREP up -> PG up -> less current)
XMA2 PG VMID AT VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 ; - input
XMA3 OA1 OA1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1 ; mirror load, diode
XMA4 PG OA1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1 ; mirror load, output
XCPG PG VDD cap_cmim w=20u l=20u m=1 ; 0.6 pF: margin on the OTA loop, and holds PG to VDD
*
* ---- dump buffer input: VT, or VMID during PRESET
XMIVN VIN PRB VT VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; input TG from VT (gates only behind it)
XMIVP VIN PRESET VT VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; input TG from VT
XMIMN VIN PRESET VMID VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; input TG from VMID, preset
XMIMP VIN PRB VMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; input TG from VMID, preset
*
* ---- dump buffer: NMOS half (works for VIN >= ~0.45 V)
XMBN5 BT TB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4 ; tail 40 uA
XMBN1 BN1 VIN BT VSS sg13_lv_nmos w=8u l=0.25u ng=1 m=1 ; + input
XMBN2 DUMP DUMP BT VSS sg13_lv_nmos w=8u l=0.25u ng=1 m=1 ; - input = output (unity gain)
XMBP3 BN1 BN1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; mirror load, diode
XMBP4 DUMP BN1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; mirror load, output
* ---- dump buffer: PMOS half (works for VIN <= ~0.65 V)
XMTN TBP TB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; 10 uA into the PMOS tail diode
XMTP TBP TBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 ; PMOS tail reference diode
XMBP5 BPT TBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=4 ; tail 40 uA
XMBP1 BP1 VIN BPT VDD sg13_lv_pmos w=16u l=0.25u ng=1 m=1 ; + input
XMBP2 DUMP DUMP BPT VDD sg13_lv_pmos w=16u l=0.25u ng=1 m=1 ; - input = output
XMBN3 BP1 BP1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; mirror load, diode
XMBN4 DUMP BP1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; mirror load, output
XCDUMP DUMP VSS cap_cmim w=36.5u l=36.5u m=1 ; 2 pF: dominant pole, and the charge for a pulse
*
* ---- preset: DUMP onto VT
XMPSN VT PRESET DUMP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; ~100 Ohm: buffer current into C1, C2
XMPSP VT PRB DUMP VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; PMOS half of the preset TG
.ends cp_core
