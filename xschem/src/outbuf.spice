* outbuf: HBT CML output buffer (VCC 1.5 V) from ring stage 0 (P0/N0, DC ~1.33 V) to the
* serializer input: 2 x 60 fF plus a 200 um line (~40 fF, ~20 Ohm) on each output.
* 4 mA x 100 Ohm = 0.4 V a side; the output pole 100 Ohm x ~130 fF sits near 12 GHz.
* IT is the unit-mirror gate bias IT_BUF (100 uA a unit, sg13_lv_nmos w=2u l=0.5u).
.subckt outbuf INP INN OUTP OUTN IT VCC VSS
XQ1 OUTN INP TAIL VSS npn13G2 Nx=2 ; 4 mA tail: Nx=2 keeps it under the fT peak current
XQ2 OUTP INN TAIL VSS npn13G2 Nx=2 ; same as XQ1
XRL1 VCC OUTP VSS rppd w=4u l=1.25u b=0 m=1 ; 260 Ohm/sq x 0.31 sq + heads = 100 Ohm, 4u for 4 mA
XRL2 VCC OUTN VSS rppd w=4u l=1.25u b=0 m=1 ; same as XRL1
XMT TAIL IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=40 ; 40 x 100 uA = 4 mA (6 mW budget)
.ends
