* ef: emitter followers on VCC from one ring stage to the divider's MOS CML input.
* The followers' emitters sit ~0.85 V under the ring's 1.33 V node, below what an NMOS
* CML input needs at ss_cold, so the swing crosses a series cap_cmim and is re-biased at
* VCM (~0.9 V, from the bias block) through a large resistor on each output.
* IT (appended port) is the unit-mirror gate bias of the ring (IT_RING). VDD is the
* divider's supply, carried for the level's wiring; no device here uses it.
.subckt ef INP INN OUTP OUTN VCM VCC VDD VSS IT
XQ1 VCC INP EP VSS npn13G2 Nx=1 ; 0.5 mA: 1/gm = 52 Ohm drives the 100 fF coupling cap to >10 GHz
XQ2 VCC INN EN VSS npn13G2 Nx=1 ; same as XQ1
XM1 EP IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=5 ; 5 x 100 uA unit mirror, l=0.5u for flicker
XM2 EN IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=5 ; same as XM1
XC1 EP OUTP cap_cmim w=8u l=8u m=1 ; 98 fF: passes ~95% into a few fF of CML gate
XC2 EN OUTN cap_cmim w=8u l=8u m=1 ; same as XC1
XR1 VCM OUTP VSS rhigh w=0.5u l=12u b=0 m=1 ; ~40 kOhm: high-pass at ~40 MHz with 98 fF
XR2 VCM OUTN VSS rhigh w=0.5u l=12u b=0 m=1 ; same as XR1
.ends
