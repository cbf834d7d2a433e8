# pump: status (helper "pump", first cut)

Figures below are from the schematic (xschem/src cells netlisted to build/netlist by
`make build/netlist/CELL.spice`), tt only, run by `python3 bench/detpump.py` (work folder
build/work/detpump/tt). The full bench's last complete pass stopped at the blind deck
(its block sequence was wrong, fixed since); blind and overlap come from a rerun of that deck
alone (`detpump._blind`) on the same netlist. No other corner has been run.

| figure | tt | source |
|---|---|---|
| I_UP at VT = 0.6 V (TRIM 1000, RCODE 1000) | 127.0 uA | DC deck pump_dc |
| I_DN at VT = 0.6 V | 129.1 uA | DC deck pump_dc |
| icp (mean) | 128.0 uA (design: 125 x 1.023 at TRIM 1000) | DC deck |
| bleed | 5.83 uA = 4.55% of Icp (design 2/47 = 4.26%) | DC deck, switches off |
| I_UP at 0.95 V / 1.0 V | 125.5 / 123.0 uA | DC deck |
| I_DN at 0.25 V / 0.2 V | 124.6 / 122.2 uA | DC deck |
| VMID | 0.600 V | DC deck (bias cell) |
| VCM | 0.900 V (0.75 VDD) | DC deck (bias cell) |
| dead_zone_ps | 0 (no 2 ps interval next to 0 has a slope below Icp/2) | charge decks, 2 ps grid |
| mean gain | 273 uA per unit offset (~2.1 Icp): both outputs move near zero offset | charge decks |
| slope, 2 ps intervals | 4.6 to 502 uA; two intervals below Icp/2 at +69 and +89 ps; on a 4 ps grid >= 155 uA | charge decks |
| charge at 0 offset | -70.7 fC per cycle (bleed -58 fC, rest mismatch and pulses) | charge decks |
| overlap_ps | 503 (target >= 50) | blind deck |
| blind_ps | 370, code 011 (target <= 150 at the slowest corner): UNMET | blind deck |
| bench run time | ~14.5 min (charge 2 x 52 cycles ~9.5 min, then DC and blind) | hand run |

Port changes: `lpf` and `cp` have VTR appended as the last port (VT = pump node at C2,
VTR = ring's tuning node after R3, C3). No other change.

Mappings:
- TRIM: Icp / Icp(7.5) = (36 + TRIM) / (51 - TRIM): 0.706 x at 0000, 1.023 x at 1000,
  1.417 x at 1111 (within 0.3% of 2^((TRIM - 7.5) / 15)); bleed scales with it.
- RCODE: C1 = (9 + 2 RCODE) x 1.2 pF at tt (10.8 to 46.8 pF, 30 pF at 1000); R1 9 kOhm, R3 2 kOhm
  and R_rep 8841 Ohm are fixed rsil (notes/lpf-bank.md).
- DLY: reset delay = input pair + 3 TG + DLY x one inverter pair (~50 ps a step at tt).

Known open problems: blind time and overlap (notes/pump-pfd-speed.md); R3 moves ~-22%
at the window ends (notes/pump-tg-ron.md); charge-sweep slope noise between adjacent 2 ps
points; bench time far above the 3-minute budget; spur_dbc not computed; corners not run.
