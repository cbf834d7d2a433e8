* vco_cell: one differential stage of the four-stage npn13G2 ring (VCC 1.5 V).
* OUTP follows INP (non-inverting); the ring level crosses one pair of wires.
* Stage delay ~ 0.64 ps per fF of node capacitance at 3 mA (bench run, tt), so the
* node carries ~400 fF at the top band and ~720 fF at the bottom band.
* Fine tuning: sg13_lv_nmos rfmode=1 varactors, gate on the node side, source and
* drain on VT; three segments whose gates sit at three DC levels so that their C-V
* steps fall high, mid and low in VT 0.35 to 0.85 V and the sum is flat (Kv ratio 1.22,
* bench osc at tt).
* Band bank: binary cap_cmim to sg13_lv switches, B = 1 (1.2 V) switches the cap in.
.subckt vco_cell INP INN OUTP OUTN VT B3 B2 B1 B0 IT VCC VSS
* switching pair
XQ1 OUTN INP TAIL VSS npn13G2 Nx=2 ; 3 mA tail: Nx=2 keeps 3 mA under the fT peak current
XQ2 OUTP INN TAIL VSS npn13G2 Nx=2 ; same as XQ1
* loads: rppd for its low TC, 120 Ohm x 3 mA = 0.36 V swing, Vbc stays under 0.4 V forward
XRL1 VCC OUTP VSS rppd w=4u l=1.55u b=0 m=1 ; 260 Ohm/sq x 0.39 sq + heads = 120 Ohm, 4u for 3 mA
XRL2 VCC OUTN VSS rppd w=4u l=1.55u b=0 m=1 ; same as XRL1
* tail: 30 x the 100 uA unit mirror on IT, l=0.5u (4 x min) for flicker
XMT TAIL IT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=30 ; 30 x 100 uA = 3 mA
* varactor segment A: gate on the node (DC ~1.33 V), C-V step near VT 0.85 V
XVA1 VT OUTP VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; 2 x min length for Q and flicker
XVA2 VT OUTN VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; same as XVA1
* varactor segment B: gate AC-coupled, biased at VGB 1.06 V, step mid-window
XCB1 OUTP GBP cap_cmim w=10u l=10u m=1 ; 153 fF, ~5 x the varactor so it passes ~85% of its C
XCB2 OUTN GBN cap_cmim w=10u l=10u m=1 ; same as XCB1
XRB1 GBP VGB VSS rhigh w=0.5u l=30u b=0 m=1 ; ~100 kOhm: pole with 180 fF at ~9 MHz, low noise
XRB2 GBN VGB VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XVB1 VT GBP VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; same as XVA1
XVB2 VT GBN VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; same as XVA1
* varactor segment C: gate AC-coupled, biased at VGC 0.81 V, step at the window's low end
XCC1 OUTP GCP cap_cmim w=10u l=10u m=1 ; same as XCB1
XCC2 OUTN GCN cap_cmim w=10u l=10u m=1 ; same as XCB1
XRC1 GCP VGC VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XRC2 GCN VGC VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XVC1 VT GCP VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; same as XVA1
XVC2 VT GCN VT VSS sg13_lv_nmos w=8u l=0.26u ng=8 m=1 rfmode=1 ; same as XVA1
* segment bias string: rhigh divider of VCC (tracks the node's DC, which is VCC - 0.17 V)
XRS1 VCC VGB VSS rhigh w=0.5u l=13u b=0 m=1 ; 0.44 V; string ~150 kOhm, ~10 uA (15 uW)
XRS2 VGB VGC VSS rhigh w=0.5u l=7.5u b=0 m=1 ; 0.25 V between the segments
XRS3 VGC VSS VSS rhigh w=0.5u l=24u b=0 m=1 ; VGC 0.81 V from VSS, VGB 1.06 V (op, tt)
* band bank: unit cap 22 fF (3.8u x 3.8u) and unit switch 2u x 0.13u (Ron ~300 Ohm,
* Ron C w = 0.12 at 3 GHz); bit k uses m = 2^k of each
XC0P OUTP D0P cap_cmim w=3.85u l=3.85u m=1 ; LSB: ~3% of f at the top band
XS0P D0P B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; unit switch
XC0N OUTN D0N cap_cmim w=3.85u l=3.85u m=1 ; same as XC0P
XS0N D0N B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; same as XS0P
XC1P OUTP D1P cap_cmim w=3.85u l=3.85u m=2 ; 2 units
XS1P D1P B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ; 2 units
XC1N OUTN D1N cap_cmim w=3.85u l=3.85u m=2 ; 2 units
XS1N D1N B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ; 2 units
XC2P OUTP D2P cap_cmim w=3.85u l=3.85u m=4 ; 4 units
XS2P D2P B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ; 4 units
XC2N OUTN D2N cap_cmim w=3.85u l=3.85u m=4 ; 4 units
XS2N D2N B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ; 4 units
XC3P OUTP D3P cap_cmim w=3.85u l=3.85u m=8 ; 8 units
XS3P D3P B3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=8 ; 8 units
XC3N OUTN D3N cap_cmim w=3.85u l=3.85u m=8 ; 8 units
XS3N D3N B3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=8 ; 8 units
* fixed capacitance that sets the top band, across the pair: it counts twice for the
* differential swing, so half the area of two caps to VSS
XCF OUTP OUTN cap_cmim w=9.75u l=9.75u m=1 ; 145 fF across = ~290 fF a node
.ends
