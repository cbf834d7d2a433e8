# ring: varactor segment A on the 1.5 V node overstressed thin oxide (design review T8)

Cause: segment A's sg13_lv_nmos varactors had their gates on the ring node (1.33 to 1.58 V)
and source and drain on VT, which falls to 0 V in power-down or when the reference stops:
~1.5 V across 1.2 V oxide.

Fix (xschem/src/vco_cell.spice): segment A is AC-coupled like B and C (153 fF cap_cmim,
~100 kOhm rhigh to its bias), and the three gate biases come from one rhigh string on VCC:
VGA = 0.76 VCC (1.14 V at tt, 1.20 V at ff's 1.575 V), VGB = 0.647 VCC, VGC = 0.533 VCC. With
the highest gate at 1.14 V instead of the node's 1.33 V, segment A's C-V step moved down
from VT ~0.85 V to ~0.66 V, so B and C were moved up (0.97 and 0.80 V, spacing 0.17 V) and
the fixed capacitor XCF set to 150 fF across (from 145) to put the carrier back in band 6
near VT 0.6 V at tt.

Attempts (hand runs of bench/osc.py's decks, bands 0, 6 and 15 at five VTs, tt, schematic,
build/work/ringdiv/osc1):
1. VGA 1.14, VGB 0.94, VGC 0.74 V, XCF 145 fF: every band ~3% fast (band 6 at VT 0.6 V:
   3.043 GHz, the carrier at VT ~0.42 V), top band 4.00 GHz; Kv in band 6 515 MHz/V low in
   the window, 387 high.
2. VGB 0.97, VGC 0.80 V, XCF 156 fF: band 6 2.909 GHz at VT 0.6 V (carrier at ~0.68 V),
   top band 3.79 GHz.
3. XCF 150 fF: bench osc at tt puts the carrier in band 6 at VT 0.601 V (2.9595 GHz at 0.6).

Cost: Kv now falls in the top quarter of the window (band 0: ~720 MHz/V from 0.35 to 0.6 V,
~410 above), since no segment's step can sit above VT ~0.7 V with its gate at or under 1.2
V; kv_ratio is printed by bench osc over the two half-windows.

Check: bench osc's stress run (the top band at VT = 0, EN falling at 2.5 ns) prints the
largest gate-to-channel voltage of every sg13_lv device of the ring level, vgc_max_v.

## band_overlap at ss_cold (unmet)

Bench osc at ss_cold (hand run, SETTLE 5, schematic, 2026-12-21): overlap_min 0.315 against
band_overlap's 0.334 (overlaps 0.37 falling to 0.31 from band 0 to band 15); f_low 1.8407,
f_high 3.3213 GHz (met). Kv in the top half of the window collapses: band 6 470 MHz/V from
0.35 to 0.6 V, 107 above; band 15 265 and 59 (kv_ratio 4.51).
Cause: the gate biases follow VCC (0.76, 0.647, 0.533 VCC: 1.083, 0.922, 0.760 V at ss's
1.425 V), and the varactors' threshold is highest at ss_cold, so every C-V step (at VT ~ Vg -
Vth) sits ~0.2 V lower than at tt: segment C's below the window, A's near 0.53 V, and none
above. The first cut's segment A, with its gate on the 1.33 V node, put a step near 0.85 V.
Not fixed. Routes: larger varactors (wider bands: the band step at ss_cold is ~4.2%, so a
band needs ~6.3% over the window, band 15 has 4.4%), with XCF trimmed to hold tt's carrier;
or gate biases that do not fall with VCC (a reference instead of a VCC string; the cell has
no port for one today).


Later: band_overlap at ss_cold is met again (0.418) with wider varactors; notes/ring-overlap-sscold.md.
