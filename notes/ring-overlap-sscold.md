# ring: band overlap at ss_cold after the AC-coupled varactors (0.315 < 0.334)

Cause: with every varactor gate AC-coupled and biased from a string on VCC (0.76, 0.647,
0.533 VCC; notes/ring-varactor-ac.md), ss_cold's low VCC (1.425 V) and high varactor
threshold put every C-V step ~0.2 V lower in VT than at tt: segment C's below the window,
none above ~0.55 V. Kv above VT 0.6 V fell to 59-107 MHz/V, and the bands' tuning over the
window fell to ~4.4% against a band step of ~3%: bench osc at ss_cold gave overlap_min 0.315
(bands 14 and 15) against band_overlap's 0.334 (signoff/sculptspread.limits.toml).

Overlap of bands b and b+1 is (f_{b+1}(0.85) - f_b(0.35)) / the wider range; at ss_cold
bands 14 and 15 needed ~3% more tuning range for the same band step.

Fix (xschem/src/vco_cell.spice): the six varactors from w=8u ng=8 to w=10u ng=10 (+25% of
varactor; by estimate ~+18% of the swing in C that the 153 fF coupling caps pass), and the fixed
capacitor XCF from 9.9u x 9.9u (150 fF across) to 9.72u x 9.72u (~145 fF) to hold the tt
carrier in band 6 near VT 0.6 V. Gate biases and the string unchanged (T8 holds: the highest
gate bias is still 0.76 VCC).

Attempts (schematic; scratch runs are bench osc's own `measure()` on a copy of the cell,
build/work/ringfix):
1. Varactors w=10u, XCF unchanged: ss_cold bands 14, 15 at VT 0.35 / 0.85 V: 1.8626 / 1.9600,
   1.8104 / 1.9023 GHz, overlap of the pair 0.408 (was 0.315). tt band 6: 2.7437, 2.8977,
   3.0115 GHz at VT 0.35, 0.6, 0.85 (carrier at VT ~0.74 V, too high).
2. XCF 9.64u: tt band 6 2.8239, 2.9878, 3.1093 GHz (carrier at ~0.56 V, too low; 0.26u of
   XCF moved f 3.1%); ss_hot band 0 2.8210 / 3.1040 GHz at 0.35 / 0.85 V (f_high up from
   3.033).
3. XCF 9.72u (interpolated): bench osc, hand runs, SETTLE 5, schematic (cells from
   build/netlist as `make netlist` drew them), 2026-12-21:

| corner | f_low_ghz | f_high_ghz | overlap_min | carrier 2.960 GHz | kv_ratio | vgc_max_v | drift_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.8379 | 3.3605 | 0.418 (was 0.315) | band 2, VT 0.584 | 4.431 | 1.185 | -9.02 | 334 |
| tt | 2.1219 | 3.9148 | 0.592 (was 0.524) | band 6, VT 0.600 | 1.397 | 1.250 | -9.37 | 270 |
| ss_hot | 1.6977 | 3.0674 (was 3.0328) | 0.517 (was 0.432) | band 0, VT 0.590 | 1.864 | 1.174 | -9.91 | 319 |
| ff_cold | 2.6457 | 4.9114 (was 4.8751) | 0.655 (was 0.602) | band 13, VT 0.657 | 1.056 | 1.320 | -8.77 | 318 |
| ff_hot | 2.4735 | 4.4107 (was 4.3925) | 0.615 (was 0.555) | band 10, VT 0.622 | 1.514 | 1.304 | -9.62 | 279 |

band_overlap (>= 0.334) and range_low (<= 2.80), range_high (>= 3.00) met at the corners in
the table (all five corners). The fastest band rises ~0.4 to 1.1% (f_top 4.911 GHz at
ff_cold, was 4.875), which the divider must still divide
(not checked here). Not fixed: Kv at ss_cold still falls above VT 0.6 V (band 15: 315 MHz/V
below, 71 above; kv_ratio 4.43), since the steps' positions are unchanged; the bands overlap now
because each band's range over the window is wider, not because Kv is flatter.
