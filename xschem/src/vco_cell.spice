* vco_cell: one differential stage of the four-stage npn13G2 ring (VCC 1.5 V).
* OUTP follows INP (non-inverting); the ring level crosses one pair of wires.
* Stage delay ~ 0.64 ps per fF of node capacitance at 3 mA (bench run, tt), so the
* node carries ~400 fF at the top band and ~720 fF at the bottom band.
* Fine tuning: sg13_lv_nmos rfmode=1 varactors, source and drain on VT, each gate AC-coupled
* to the node through a cap_cmim and biased from an rhigh string on VCC, in three segments
* whose gate levels put their C-V steps high, mid and low in VT 0.35 to 0.85 V so that the
* sum is flat. No gate sits on the 1.5 V node: the highest gate bias is 0.76 VCC (1.14 V at
* 1.5 V, 1.2 V at 1.575 V), so a gate sees at most that plus the node's 0.18 V peak against a
* channel at VT = 0 (power-down, a stopped reference).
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
* varactor segment A: gate AC-coupled, biased at VGA 1.14 V (<= 1.2 V), step high in the window
XCA1 OUTP GAP cap_cmim w=10u l=10u m=1 ; 153 fF, ~4 x the varactor so it passes ~80% of its C
XCA2 OUTN GAN cap_cmim w=10u l=10u m=1 ; same as XCA1
XRA1 GAP VGA VSS rhigh w=0.5u l=30u b=0 m=1 ; ~100 kOhm: pole with 190 fF at ~8 MHz, low noise
XRA2 GAN VGA VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRA1
XVA1 VT GAP VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; 2 x min length; 10u: bands overlap at ss_cold
XVA2 VT GAN VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; same as XVA1
* varactor segment B: gate AC-coupled, biased at VGB, step mid-window
XCB1 OUTP GBP cap_cmim w=10u l=10u m=1 ; same as XCA1
XCB2 OUTN GBN cap_cmim w=10u l=10u m=1 ; same as XCB1
XRB1 GBP VGB VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRA1
XRB2 GBN VGB VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XVB1 VT GBP VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; same as XVA1
XVB2 VT GBN VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; same as XVA1
* varactor segment C: gate AC-coupled, biased at VGC, step at the window's low end
XCC1 OUTP GCP cap_cmim w=10u l=10u m=1 ; same as XCB1
XCC2 OUTN GCN cap_cmim w=10u l=10u m=1 ; same as XCB1
XRC1 GCP VGC VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XRC2 GCN VGC VSS rhigh w=0.5u l=30u b=0 m=1 ; same as XRB1
XVC1 VT GCP VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; same as XVA1
XVC2 VT GCN VT VSS sg13_lv_nmos w=10u l=0.26u ng=10 m=1 rfmode=1 ; same as XVA1
* segment bias string: rhigh divider of VCC, ~150 kOhm, ~10 uA (15 uW)
XRS0 VCC VGA VSS rhigh w=0.5u l=10.7u b=0 m=1 ; VGA = 0.76 VCC = 1.14 V at tt
XRS1 VGA VGB VSS rhigh w=0.5u l=5.05u b=0 m=1 ; VGB = 0.647 VCC = 0.97 V at tt
XRS2 VGB VGC VSS rhigh w=0.5u l=5.05u b=0 m=1 ; VGC = 0.533 VCC = 0.80 V at tt
XRS3 VGC VSS VSS rhigh w=0.5u l=23.7u b=0 m=1 ; to VSS (string 44.5u, ~150 kOhm)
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
XCF OUTP OUTN cap_cmim w=9.72u l=9.72u m=1 ; ~145 fF across = ~290 fF a node: band 6 at 2.96 GHz near VT 0.6 V (tt)
.ends
