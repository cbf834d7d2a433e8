# pump: filter tap switches at mid-rail

Block: lpf (xschem/src/lpf.spice).

What happened: first detpump DC run at tt gave I_UP = 112.7 uA and I_DN = 114.9 uA at
VT = 0.6 V against 128 uA expected (125 uA x 1.023 at TRIM 1000), with RREP held at
0.605 V. Cause: the 4u / 8u transmission gate that selects R_rep's tap sits at 0.6 V, where
both devices have only 0.6 V of drive: 1.17 kOhm (a DC deck on the gate alone), 13% of
R_rep. R1's gates, the same size at VT ~ 0.6 V, have the same resistance, so Icp R1 held as a
ratio but R1 was 10.2 kOhm, and R3's 2u / 4u gates were ~2.3 kOhm against 2 kOhm.

Fix: R1 and R_rep gates 16u / 32u (294 Ohm at 0.6 V, 69 Ohm at 0.25 V, 96 Ohm at 0.95 V),
R3 gates 8u / 16u (587 / 138 / 192 Ohm); each string's base segment shortened by the gate's
resistance at 0.6 V. Left: R1 moves by -2.5% and R3 by ~-22% at the window ends
(R3 sets a pole at >= 8 fc; it moves up).
