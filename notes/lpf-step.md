# lpf: a 0.9-period step's charge into the filter (V3)

Block: lpf (xschem/lpf.sch). Bench: bench/lpf.py, hand-run (no row reads it), now with a
transient: the pump (bias, cp_core, cp_sw at TRIM = 1111, the largest Icp) drives the whole
filter at the corner's calibrated code through its UP switch, or its DN switch, held on for
9 ns, from every node at 0.6 V; 60 ns in all. Runs: `SIGNOFF_CORNER=<corner> python3
bench/lpf.py`, netlists from `make netlist` (2026-12-21, schematic).

| corner | cal_code | VT max (UP) | VT min (DN) | N1 max / min | VTR max / min | bottom plates min / max | charge UP / DN (pC) |
|---|---|---|---|---|---|---|---|
| tt | 1000 | 1.101 | 0.051 | 0.630 / 0.549 | 1.031 / 0.109 | -0.051 / 0.030 | 1.24 / -1.42 |
| ss_hot | 0011 | 0.959 | 0.171 | 0.626 / 0.554 | 0.878 / 0.256 | -0.046 / 0.026 | 0.81 / -0.99 |
| ff_cold | 1111 | 1.220 | 0.020 | 0.632 / 0.551 | 1.180 / 0.038 | -0.002 / 0.002 | 1.72 / -1.72 |
| ss_cold | 1000 | 1.068 | 0.059 | 0.628 / 0.551 | 1.009 / 0.119 | -0.049 / 0.028 | 1.29 / -1.53 |
| ff_hot | 1000 | 1.124 | 0.049 | 0.630 / 0.549 | 1.046 / 0.105 | -0.051 / 0.030 | 1.16 / -1.29 |

What it shows: in the step's first reference cycle nearly all the charge lands on C2 (1 pF):
VT runs to the pump's rail (1.10 V at tt, 1.22 V at ff_cold) or to ~0.05 V, and the pump
clips there, giving 1.2 to 1.7 pC of the 1.6 to 2.4 pC that Icp x 9 ns would be (the charge
figure also lacks the always-on bleed's ~5% over those 10.5 ns). N1 moves only by ~30 to
50 mV in the 60 ns (R1 C1 = 270 ns), and the off segments' bottom plates follow it to -0.05 V
at worst, where the switches' drain junctions to the p-well need several hundred mV of
forward bias to conduct (the junction's turn-on is not simulated separately here). At ff_cold (code 1111) every plate is switched on and
stays within 2 mV of VSS. VTR, after R3 C3, follows VT within ~70 mV.

R1 C1 against VT 0.25 to 0.95 V at RCODE = 1000: spread 0.0002% at every
corner (r1c1_spread_pct): no switch in the branch sees VT.

Not simulated here: the loop's further cycles after the step (the model's step runs carry
them), and the bottom plates' own parasitic to substrate (extraction).
