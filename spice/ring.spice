* ring: four vco_cell stages in a loop (one crossed pair), each loaded by an ef.
* Hand-written level. Cells: vco_cell, ef (xschem leaves). VCC 1.5 V, VDD 1.2 V.
* P0/N0: stage 0 outputs, to the output buffer. CKP/CKN: the live ef's outputs, to the
* divider's first MOS CML cell. The other three ef copies load their stages alike; each of
* their outputs carries the divider's input as a capacitor (CDM*: cell 1's clock-gate
* capacitance a side, CGCK) plus the same route as CKP/CKN, so all four stages and
* all four followers see one load.
* Wire loads: 0.2 fF/um of estimated route on every ring net (CW*): each ring net runs
* ~40 um (stage to stage across a 4-stage ring of ~35 um cells, plus the ef tap) = 8 fF;
* P0/N0 also go ~60 um to the output buffer (12 fF more); CKP/CKN run ~50 um to the
* divider = 10 fF.
.subckt ring P0 N0 VT B3 B2 B1 B0 IT_RING VCM CKP CKN VCC VDD VSS
XS0 N3 P3 P0 N0 VT B3 B2 B1 B0 IT_RING VCC VSS vco_cell
XS1 P0 N0 P1 N1 VT B3 B2 B1 B0 IT_RING VCC VSS vco_cell
XS2 P1 N1 P2 N2 VT B3 B2 B1 B0 IT_RING VCC VSS vco_cell
XS3 P2 N2 P3 N3 VT B3 B2 B1 B0 IT_RING VCC VSS vco_cell
* followers: stage 0's is live (drives the divider); copies on stages 1 to 3
XF0 P0 N0 CKP CKN VCM VCC VDD VSS IT_RING ef
XF1 P1 N1 DP1 DN1 VCM VCC VDD VSS IT_RING ef
XF2 P2 N2 DP2 DN2 VCM VCC VDD VSS IT_RING ef
XF3 P3 N3 DP3 DN3 VCM VCC VDD VSS IT_RING ef
* dummy divider inputs on the copies: cell 1's clock gates a side (CGCK, 120 fF: two div23_cml in parallel) and the 50 um route
CDMP1 DP1 VSS 130f ; CGCK 120 fF + 10 fF of route
CDMN1 DN1 VSS 130f ; CGCK 120 fF + 10 fF of route
CDMP2 DP2 VSS 130f ; CGCK 120 fF + 10 fF of route
CDMN2 DN2 VSS 130f ; CGCK 120 fF + 10 fF of route
CDMP3 DP3 VSS 130f ; CGCK 120 fF + 10 fF of route
CDMN3 DN3 VSS 130f ; CGCK 120 fF + 10 fF of route
* wire loads, 0.2 fF/um of estimated route
CWP0 P0 VSS 20f ; 40 um in the ring + 60 um to the output buffer
CWN0 N0 VSS 20f ; same as CWP0
CWP1 P1 VSS 8f ; 40 um
CWN1 N1 VSS 8f ; 40 um
CWP2 P2 VSS 8f ; 40 um
CWN2 N2 VSS 8f ; 40 um
CWP3 P3 VSS 8f ; 40 um (includes the crossing back to stage 0)
CWN3 N3 VSS 8f ; 40 um
CWCKP CKP VSS 10f ; 50 um to the divider
CWCKN CKN VSS 10f ; 50 um to the divider
.ends
