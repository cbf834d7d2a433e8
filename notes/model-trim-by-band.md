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
