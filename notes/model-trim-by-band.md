# model: bandwidth and peaking across corners, and the trim table's codes

## The failure

Runs: bench/model.py by hand at each corner, schematic netlists (netlisted from the xschem
schematics at 02:48 UTC, 2026-12-21). The logic chooses band, TRIM and RCODE; the linear deck
gives the figures at the VT where the lock flag rose. The TRIM table then was tt's Kv per
band (bench osc), the same code at the four positions of a band.

| corner | bands (2.815 / 2.960 / 2.990 GHz) | TRIM | bw (MHz) | peaking (dB) |
|---|---|---|---|---|
| tt | 7 / 6 / 6 | 1011 1001 1001 | 4.094 to 4.374 | 1.526 |
| ss_hot | 2 / 1 / 0 | 0100 0010 0001 | 3.228 to 3.622 | 2.192 (row: 2.0) |
| ff_cold | 14 / 12 / 12 | 1111 1111 1111 | 5.010 to 5.385 (row: 5.0) | 1.183 |
| ss_cold | 4 / 3 / 2 | 0111 0101 0100 | 3.781 to 3.979 | 1.602 |
| ff_hot | 11 / 10 / 9 | 1111 1111 1110 | 5.075 to 5.117 (row: 5.0) | 1.350 |

Failure: bw_high at ff_cold and ff_hot, peaking at ss_hot.

## Cause

The table gave band b the code for the ring's gain in band b at its own tt frequency (250
MHz/V in band 15, at 2.2 GHz), but over the carriers (2.80 to 2.99 GHz) each corner uses its
own two or three bands: 0 to 4 at ss, 6 and 7 at tt, 9 to 14 at ff. So ss corners got tt's
codes for fast bands (too little Icp) and ff corners sat at 1111.

What the bandwidth goes with, from the runs above (bw = k Icp Kv R1 / N, k = 0.227 to 0.235
over the fifteen runs): the ring's gain at the carrier, and Icp against R1. At 2.960 GHz the
gain was 384 to 514 MHz/V over the corners (ss high, ff low) and Icp(1000) R1 0.93 to 1.07 x
tt's; at one TRIM code the bandwidth at 2.960 GHz would have spread 3.62 to 4.60 MHz over
the corners (1.27 x). So a table indexed by the carrier alone cannot hold 4.4 to 4.8 MHz:
the gain at a given frequency moves with the corner. The band that reaches the carrier
measures the corner, and the position in the band (band_search's leftover count) measures the
locked VT, on which the gain depends by up to 1.3 x within a band (the ring's period against
VT is steep from about 0.3 to 0.75 V and flat above it in the netlists of 04:34 UTC).

## Fix

The table keeps its index (band, position) and its register map; its codes are now written by
rtl/trim_table.py from bench model's fits at the five corners (ring, pump and filter, model/
fit.py, hand runs on the netlists of 04:34 UTC): for every corner and carrier (2.80 to 2.99
GHz in 2.5 MHz steps) it places the lock as band_search and seq's RECENTRE would, takes the
gain at the locked VT, and gives each entry the code whose worst case lies least far outside
4.4 to 4.8 MHz (as a fraction of the way to the 3.0 and 5.0 MHz limits); entries no corner
reaches are interpolated along the band. rtl/trim_pkg.sv prints the table and the estimate
by corner (an estimate from the fit, not a loop run).

A first table from the fits of the 02:48 netlists estimated 3.82 to 4.80 MHz over the sweep
at every corner; bench model at tt on the netlists of 04:34 (the ring changed at 03:03) then
gave 4.88 to 5.94 MHz (bw_high failed: the gain at the locked VT had risen from 374 to 522
MHz/V at 2.815 GHz). The table was written again from the fits of the 04:34 netlists.

Attempts on the netlists of 04:34 UTC (bench model by hand; TRIM as the run's log prints it):

| table | corner | bands | TRIM | bw (MHz) | peaking (dB) | step_err_ps | cpu_s |
|---|---|---|---|---|---|---|---|
| from the 02:48 fits | tt | 7 / 6 / 6 | 1100 1010 1010 | 4.882 to 5.935 | 1.383 | 30.29 | 513 |
| from the 04:34 fits | ff_cold | 14 / 12 / 12 | 1010 1000 1000 | 4.773 to 4.995 | 1.221 | 19.72 | 520 |
| from the 04:34 fits | tt | 7 / 6 / 6 | 0110 1001 1001 | 4.598 to 5.486 | 1.428 | 30.42 | 434 |
| from the 04:34 fits | ss_cold | 4 / 3 / 2 | 1111 1111 0101 | 5.469 to 7.793 | 1.305 | 79.28 | 492 |

Two things the estimate got wrong. The search's counts in the runs are about 2 below
f x 40 ns at VT = VDD/2 (the positions the runs took need it; the cause was not looked into:
the pump may pull VT from VMID against PRESET's 1 kOhm during SEARCH, about 0.05 to 0.1 V),
so trim_table.py subtracts COUNT_OFFSET = 2. And where the ring's period against VT bends
(ss_cold's gain at the lock was 636 to 737 MHz/V where the estimate placed it at a lower
one), entries got codes for the wrong VT: the four entries that these runs reached and that
the estimate misplaced are set from the runs (RUN_CODES in trim_table.py).

The table as it now stands (RUN_CODES in), runs started 05:22 UTC: vco_cell had been
netlisted again at 05:12, and the ring's gain by band had risen by about 18% (bench model's
mean slope over 0.35 to 0.85 V in band 0: 693 to 821 MHz/V at tt):

| corner | bands | TRIM | bw (MHz) | peaking (dB) | step_err_ps |
|---|---|---|---|---|---|
| tt | 7 / 6 / 5 | 0110 0110 0110 | 5.403 to 5.674 | 1.313 | 26.77 |
| ss_cold | 4 / 3 / 2 | 0011 0101 0100 | 4.295 to 5.259 | 1.486 | 116.82 |

Not met: bw_high at tt and ss_cold with the ring of 05:12 (the codes were written for the
ring of 04:34). Not run: ss_hot and ff_hot on the netlists of 04:34 or later: bench model
stops in its detector fit there ("blind time above 320.0 ps" at ss_hot, "overlap: UP or DN
did not pulse for simultaneous edges" at ff_hot; pfd was netlisted again at 04:22, 04:59 and
05:21). Peaking at ss_hot was therefore not measured with any new table.

Open: the codes must be written again from bench model's fits once the ring stops changing
(FIT in rtl/trim_table.py, then make rtl-trim), and the runs repeated; COUNT_OFFSET's cause
(the search's VT) should be measured rather than inferred from positions; peaking at ss_hot
also depends on C2 and C3 against R1's corner spread (the filter), which this table cannot
change.

## The table written again (the ring of 05:12 UTC, the filter's C2 0.80 pF and C3 0.20 pF)

Failure, CI run of 7b2ba50 (model): bw_high at every corner (bw_max 5.18 to 5.67 MHz), the
codes written for the ring of 04:34; peaking 2.002 dB at ss_hot (notes/lpf-ring-load.md: and
more on the circuit, as the model left out the ring's tuning-port capacitance).

rtl/trim_table.py now:
- takes its fits (ring, pump I0 on the VT grid and the trim scale, filter at its calibrated
  code) from bench model's fits in the CI run of 7b2ba50, the ring as it still is, and the
  ring's C_VT from model/fit.py's new deck, run by hand on the same cells at each corner;
- scales that run's C2 and C3 by 0.80 and 0.20 to the present cell (FILTER_NOW);
- judges every (corner, carrier) case on model/linear.py's closed loop, the transfer of bench
  model's linear deck, with C3 + C_VT on VTR, in place of the old bw = k Icp Kv R1 / N;
- scores a code by how far the case lies outside 4.4 to 4.8 MHz or above 1.8 dB of peaking
  (each as a share of the way to the row's limit);
- uses model/curve.py's monotone cubic for the ring (notes/model-ring-curve.md), and has no
  RUN_CODES.

The estimate it prints (rtl/trim_pkg.sv), over 2.80 to 2.99 GHz: tt 4.22 to 4.77 MHz, ss_hot
4.28 to 4.80, ff_cold 4.09 to 4.79, ss_cold 3.29 to 4.89, ff_hot 3.57 to 4.86; peaking 1.36
to 1.78 dB. ss_hot sits at codes 0000 to 0010: the trim's bottom (0.70 x) is near, because the
ring's gain there (650 to 790 MHz/V at the lock) is the highest of the five corners.

Bench model with this table, the new lpf and C_VT in the model (hand runs, the cells of 09:29
UTC with the new lpf, build/work/model/s11/<run>_<corner>):

First table (each entry on its own cases), cells of 09:29 UTC with the new lpf, frozen
(build/work/model/s11/cells_s11.spice):

| corner | bands (2.815 / 2.960 / 2.990) | TRIM | bw (MHz) | peaking (dB) | step_err_ps | run |
|---|---|---|---|---|---|---|
| ss_hot | 2 / 0 / 0 | 0001 0000 0000 | 4.452 to 4.760 | 1.738 | 21.03 | a_ss_hot |
| tt | 7 / 6 / 5 | 0010 0001 0010 | 4.472 to 4.667 | 1.400 | 23.87 | b_tt |
| ss_cold | 4 / 3 / 2 | 0001 0100 0000 | 3.689 to 4.662 | 1.453 | 109.07 | b_ss_cold |
| ff_hot | 11 / 9 / 9 | 0011 0111 0011 | 4.687 to 4.979 | 1.414 | 56.48 | b_ff_hot |

All within bw_low, bw_high and peaking, but ff_hot's 2.960 GHz sat 0.4% under 5.0 MHz: the
run locked in band 9 at position 0, where the estimate put position 1, and entry (9, 0) held
code 7 for cases where the ring's gain is lower. Over the sweep, a search one position off
either way would have reached 6.49 MHz at ff_hot and 5.50 MHz at ss_cold on that table
(the estimate with position +-1).

Second table (in the tree): each entry judged on its own cases and its in-band neighbours'
(position +-1). The same estimate with position +-1 then stays within 2.93 to 4.95 MHz and
1.92 dB over the sweep; at the positions the runs above took it moves ff_hot's 2.960 GHz from
code 7 to 3 (4.98 -> ~4.2 MHz by the fitted scale), ss_cold's 2.960 GHz from 4 to 1 (3.69 ->
~3.2 MHz) and ss_hot's 2.815 GHz from 1 to 2 (4.45 -> ~4.7 MHz); the rest keep their codes.
Runs with it: the final runs below.

Final runs, second table, bench model by hand one at a time with SIGNOFF_DIR (so one ngspice,
as under signoff), the cells as netlisted at 10:34 UTC (the pfd and cp_sw of that time; the
other cells as at 09:29, lpf with C2 0.80 and C3 0.20 pF), build/work/model/s11/f_<corner>
(model; every figure from the model fitted to those transistor cells in the run):

| corner | bands | TRIM | bw (MHz) | peaking (dB) | lock_us | step_err_ps | spread_pct | rj_ps |
|---|---|---|---|---|---|---|---|---|
| tt | 7 / 6 / 6 | 0010 0001 0001 | 4.263 to 4.667 | 1.370 | 7.100 | 23.88 | 0.5093 | 10.217 |
| ss_hot | 2 / 1 / 0 | 0010 0000 0000 | 4.305 to 4.802 | 1.656 | 8.150 | 39.97 | 0.5050 | 9.146 |
| ff_cold | 14 / 12 / 12 | 0101 0011 0011 | 4.488 to 4.716 | 1.234 | 8.490 | 18.09 | 0.5143 | 12.029 |
| ss_cold | 4 / 3 / 2 | 0010 0001 0000 | 3.211 to 4.660 | 1.597 | 7.100 | 114.47 | 0.5080 | 8.248 |
| ff_hot | 11 / 9 / 9 | 0011 0011 0010 | 4.026 to 4.665 | 1.568 | 7.110 | 58.90 | 0.5057 | 8.839 |

Met at all five corners: bw_low (3.211 MHz at worst, ss_cold 2.960 GHz), bw_high (4.802 MHz
at worst, ss_hot 2.990 GHz), peaking (1.656 dB at worst, ss_hot). ss_hot sits at code 0000 at
two carriers: the trim's bottom. ss_cold's 2.960 GHz, in entry (3, 3) at code 0001, is the
case nearest a limit (7% above bw_low): the entry is shared with cases of higher gain.

Open: COUNT_OFFSET is still inferred, not measured (the search's VT during SEARCH); the fits
in FIT are the CI run's, not these runs' (the table and the cells it was judged on differ by
the pfd and cp_sw of 10:34, which moved ss_hot's 2.960 GHz from band 0 to band 1).
