* ef: emitter followers on VCC from one ring stage to the divider's MOS CML input.
* The followers' emitters sit ~0.85 V under the ring's 1.33 V node, below what an NMOS
* CML input needs at ss_cold, so the swing crosses a series cap_cmim and is re-biased at
* VCM (~0.9 V, from the bias block) through a resistor on each output.
* Load: the first CML cell's clock gates, CG ~120 fF a side (cell 1 is two div23_cml in
* parallel, each ~60 fF) plus ~10 fF of route. The series cap is ~5 x CG, so the divider's
* gates get CC / (CC + CG) ~ 0.82 of the emitter's swing. The tail sinks the load's peak
* current with 2 x margin at 4.7 GHz: CC CG / (CC + CG) ~ 110 fF x 2 pi 4.7 GHz x 0.16 V
* ~ 0.5 mA, so 1.0 mA.
* IT (appended port) is the unit-mirror gate bias of the ring (IT_RING). VDD is the
* divider's supply, carried for the level's wiring; no device here uses it.
.subckt ef INP INN OUTP OUTN VCM VCC VDD VSS IT
XQ1 VCC INP EP VSS npn13G2 Nx=1 ; 1.0 mA: 1/gm = 26 Ohm, a pole far above 4.7 GHz with ~130 fF
XQ2 VCC INN EN VSS npn13G2 Nx=1 ; same as XQ1
XM1 EP IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=10 ; 10 x 100 uA unit mirror: sinks the load's peak current with 2 x margin
XM2 EN IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=10 ; same as XM1
XC1 EP OUTP cap_cmim w=20u l=20u m=1 ; ~600 fF = ~5 x cell 1's clock gates a side
XC2 EN OUTN cap_cmim w=20u l=20u m=1 ; same as XC1
XR1 VCM OUTP VSS rppd w=0.5u l=9.6u b=0 m=1 ; ~5 kOhm: high-pass at ~50 MHz with 600 fF (330 Ohm at 4.7 GHz: no load), settles in ~10 ns
XR2 VCM OUTN VSS rppd w=0.5u l=9.6u b=0 m=1 ; same as XR1
.ends
