# ring: status (overwritten as the work goes)

Latest: the varactors were widened to w=10u ng=10 and the fixed capacitor retrimmed, after the
table below was made; the figures of that cell at all five corners are in
notes/ring-overlap-sscold.md (overlap_min 0.418 to 0.655, band 6 at VT 0.600 V at tt).

Schematic figures from hand runs of bench/osc.py (2026-12-21; cells from build/netlist as
`make netlist` drew them from xschem/src; the bias cell in the deck; two ngspice at once).
Under signoff the bench needs "bias" in its cell list (the configuration lists vco_cell and
ef only), or it stops: "the cells' netlist ... has no subcircuit bias".

| corner | f_low_ghz | f_high_ghz | overlap_min | carrier 2.960 GHz | kv_ratio | swing (V pp) | CKP-CKN (V pp) | vgc_max_v | drift_pct | ring_ma | cpu_s | SETTLE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.1344 | 3.8767 | 0.524 | band 6, VT 0.610 | 1.429 | 0.500-0.520 | 0.395-0.409 | 1.256 | -9.12 | 18.69 | 239 | 3 |
| ff_cold | 2.6687 | 4.8751 | 0.602 | band 13, VT 0.653 | 1.028 | 0.567-0.584 | 0.441-0.454 | 1.327 | -8.54 | 23.10 | 278 | 3 |
| ss_hot | 1.7031 | 3.0328 | 0.432 | band 0, VT 0.628 | 1.893 | 0.405-0.434 | 0.323-0.344 | 1.178 | -9.61 | 14.78 | 308 | 5 |
| ss_cold | 1.8407 | 3.3213 | **0.315** | band 2, VT 0.618 | 4.513 | 0.449-0.466 | 0.358-0.371 | 1.190 | -8.78 | 15.31 | 324 | 5 |
| ff_hot | 2.4945 | 4.3925 | 0.555 | band 10, VT 0.598 | 1.472 | 0.511-0.538 | 0.397-0.416 | 1.311 | -9.33 | 21.41 | 317 | 5 |

Limits (signoff/sculptspread.limits.toml): range_low <= 2.80, range_high >= 3.00,
band_overlap >= 0.334: met at tt, ff_cold, ss_hot and ff_hot; band_overlap unmet at ss_cold
(0.315: notes/ring-varactor-ac.md, the gate-bias limit of T8 against ss_cold's threshold).
ss_hot's top band reaches 3.033 GHz at VT 0.85 V, 1.1% over range_high, and the 2.990 GHz
carrier only in band 0.
The tt and ff_cold rows are SETTLE 3 runs (the bench now skips 5 crossings; at 3 the two
windows agreed within 0.04% at tt and ff_cold, notes/ring-osc-settle.md); not rerun.

- The cells: bias with V/R tails (notes/bias-vr-tails.md); vco_cell with all three varactor
  segments AC-coupled, gate bias <= 0.76 VCC (notes/ring-varactor-ac.md); ef with ~600 fF
  coupling and 1.0 mA a side for cell 1's ~120 fF; dummies loaded like the live follower
  (notes/ring-followers-load.md).
- The swing still moves with the corner, 0.41 V at ss_hot to 0.58 V at ff_cold: VDD (VMID)
  moves +-5%, and the ring's 30-unit tail sits at 0.35 to 0.48 V, near the edge of
  saturation, so it copies the unit's 100 uA less well at ss.
- drift_pct ~ -9% at every corner run, against the plan's ~1.5% (notes/ring-drift.md).
- kv_ratio over the two half-windows: Kv now falls in the top of the window (T8's 1.2 V gate
  limit), 1.03 at ff_cold to 1.89 at ss_hot.
