# band search: at ss_cold the nearer band by count locked where the ring's gain had gone

## The failure

band_search took, of the two bands around the target, the one whose count at VMID lay
nearer. At ss_cold the ring's tuning curve flattens above about 0.6 V (the varactor gates'
biases are fixed fractions of VCC: design review W4): band 4's gain on transistors is about
650 MHz/V from 0.35 to 0.5 V, 520 at 0.60 V, 320 at 0.65 V and 134 at 0.70 V (model/fit.py's
ring deck, bands 0, 3, 4 and 15 at VT 0.20 to 1.00 V in 50 mV steps, hand run, schematic). A target just
under half way from band 4's count up to band 3's went to band 4, which reaches it only on the
flat part; the TRIM table cannot make up a gain that falls three- to fivefold (its highest code
is 1.37 x the nominal current), and RECENTRE acts only above CHI (0.71 V at VDD 1.14 V).

The benches did not show it: bench model took the bandwidth rows at 2.815, 2.960 and 2.990 GHz
alone, and on its ring fit 2.815 GHz landed on band 3. The TRIM table's estimate swept 2.80 to
2.99 GHz in 2.5 MHz steps at the floor counts and the spread's top only, and printed 2.49 MHz at
2.830 GHz. The ring fit (bands 0 and 15 on nine VT points) held the bend's frequency to 0.3%
but its gain to only 17% near 0.55 and 0.65 V at ss_cold (against the 50 mV sweep above).

## The bench made to show it

- The ring fit on 17 VT points (VDD/16 apart; model/fit.py GRID, model/ring.va): against the
  transistor sweep at ff_cold (hand run, schematic), bands 0, 12 and 15 at 0.45 to 0.65 V in 50 mV steps, within
  0.04% in frequency and 5% in the gain over 100 mV; at the band-edge runs below, the fit's
  frequency within 0.06% of the transistor ring's at the locked VT at every corner.
- Bench model's band edges (rows edge_bw_low, edge_bw_high, edge_peaking in
  signoff/sculptspread.toml): each carrier of 2.815 to 2.990 GHz where the band that the loop
  locks in changes on the fit (band_search's rule on the fitted counts, then RECENTRE), cold
  starts through the logic 1 MHz either side of it at two phases of DIV and 12.5 MHz either
  side at one, and the loop at both ends of the spread with the logic's band, TRIM and RCODE
  and the ring's gain measured on transistors at the locked VT +- 25 mV.
- The ring deck's restart: on 17 points, band 0 at VT 0.071 V at ss_hot stopped at its first
  time step ("Timestep too small" a few fs after the operating point) when another point had
  run before it in the deck, though it runs as a deck's first point; such a point now runs
  again, with those after it, in a fresh deck (model/fit.py ring_points), and the run says so.

The pre-mend logic (the nearer band, the earlier TRIM table) with this bench at ss_cold (hand
run, 2026-12-23; model: the behavioural loop fitted to the schematic blocks, the ring's gain
measured on the schematic): band edges at 2.83225 GHz (band 4 to 3) and 2.94500 GHz (3 to 2);
edge_bw_min_mhz 1.369 (2.8333 GHz, DIV phase 0.5: band 4, TRIM 1110, VT 0.701 V, 112 MHz/V on
transistors, 3.053 dB of peaking), edge_bw_max_mhz 5.314 (2.8197 GHz at the spread's bottom:
band 4 at 0.608 V, 499 MHz/V, TRIM 1110), edge_peaking_db 3.053; at 2.944 and 2.946 GHz band 3 at
0.668 to 0.676 V, 215 to 250 MHz/V, 1.79 to 2.02 MHz. The three carriers' bw_max_mhz there was
5.429 (the earlier table on the 17-point fit). All three edge rows missed.

## Cause

The search chose by count alone, and the count says how far the target is from each band's
frequency at VMID, not how much gain each band has where it would lock. Where the ring's curve
bends (at ss_cold above VMID; at ff_hot below about 0.5 V) the nearer band by count can be the
one on the flat part.

## Fix

band_search chooses between B (the slowest band at or above the target) and B + 1 by where
each would lock: B + 1 when the target lies under SPLIT[B] / 16 of the way from count(B + 1)
up to count(B), else B (rtl/band_search.sv; 8 is the nearer band). SPLIT is a constant of the
design, 4 bits a boundary (rtl/trim_pkg.sv's SEARCH_SPLIT), which rtl/trim_table.py derives
from bench model's fits at the five corners with the TRIM table: for each boundary, the split
whose worst case over the corners, the carriers (0.5 MHz steps) and every count the search can
read (each count one edge up or not) keeps the most of the better band's gain where the loop
locks (after RECENTRE), up to 0.8 of it; then the fewest RECENTREs; then the split nearest 8.
The band that reaches a carrier is a measure of the corner, and on these fits each boundary
that the carriers meet is met at one corner alone: the splits are 2 (0/1, ss_hot), 1 (2/3,
ss_cold), 0 (3/4, ss_cold), 6 (6/7 and 7/8, tt), 8 elsewhere. The reach check (BAND_ERR) now
takes the nearer of the two measured bands, not the chosen one, since the chosen band may lie
more than half a band step from the target. The TRIM table is re-derived on the 17-point fits
with the split, over every count the search can read and both ends of the spread, each entry's
code also keeping 3 to 5 MHz and 2 dB with the ring's gain 8% either side of the fit's: at the
band-edge runs the transistor ring's local gain over +-25 mV came within 4 to 8% of the fit's
(the varactor segments leave ripples in the gain that the fit's cubic smooths), and with the
table aimed at 4.4 to 4.8 MHz on the fitted gain alone the edge row at ff_cold read 4.972 MHz
(hand run of bench model, model)
(band 12 at 0.523 V at the spread's bottom of 2.9835 GHz: 644 MHz/V on transistors against the
fit's 602), 0.6% inside bw_high. The table's estimate over 2.80 to 2.99 GHz (0.5 MHz steps; the linear loop on the fits, model):
3.70 to 4.62 MHz and at most 1.77 dB at the five corners (3.70 to 4.62 MHz at ss_cold; it was
2.49 MHz there).

Attempts that did not hold, on the way (hand runs, 2026-12-23):
- The split by the worst case's gain alone, with no cap: 0 at 5/6 and 6/7 (tt), 1 at 2/3 and
  0 at 3/4 (ss_cold), so the faster band was taken down to CLO and RECENTRE did the rest (85 of
  752 cases at ss_cold's 2/3 boundary went through RECENTRE) and the locks at tt sat low in the
  window for a worst-case share of the better band's gain of 0.94 against 0.83 (6/7). The cap at 0.8 of the better band's gain, then the
  fewest RECENTREs and the split nearest 8, keeps the nearer band wherever its gain holds.
- bench rtl's drift case drifted a fixed +2%: on its own ring the split at 6/7 (0, then 6)
  takes band 6 at 0.47 V for 2.96 GHz, and +2% then leaves LO; the case now drifts by what
  moves VT half way to LO from where the loop locked (and the slow drift by what would need
  0.90 V).
- BAND_ERR on the chosen band: with a split below 8 the chosen band can lie a whole band step
  from the target, and bench rtl's search sweep ended in FAULT at 2.9140 and 2.9285 GHz; it now
  takes the nearer measured band, as the reach check meant.
- The TRIM table on the fitted gain alone: edge_bw_max_mhz 4.972 at ff_cold (above). Costing
  each case against the aim band at 8% either side of the fitted gain pushed every entry down
  (the estimate 3.54 to 4.56 MHz over the corners); the rows' limits at 8% either side, with
  the aim band at the fitted gain, is what the table keeps.

tests/rtl/tb_logic.cpp follows the rule: the expected band of the cold locks and of the
search sweep is the rule's on the bench's ring with SEARCH_SPLIT (the counts each within one
edge), then RECENTRE; the drift case drifts by what moves VT half way to LO from where the loop
locked, and the recentre case takes carriers where the step's band reaches the carrier.

After the fix (hand runs of bench model at each corner through `signoff sim`, model fitted to the schematic blocks,
2026-12-23):

| corner | edge carriers' bw (MHz) | edge peaking (dB) | bw at the three carriers (MHz) | peaking (dB) | reach_margin | lock_us | step_err_ps |
|---|---|---|---|---|---|---|---|
| tt | 4.247 to 4.535 | 1.417 | 4.235 to 4.437 | 1.384 | 1.65 | 7.10 | 28.32 |
| ss_hot | 4.148 to 4.471 | 1.801 | 4.049 to 4.478 | 1.676 | 2.13 | 9.65 | 33.94 |
| ff_cold | 3.942 to 4.754 | 1.323 | 4.020 to 4.469 | 1.307 | 1.99 | 6.99 | 18.79 |
| ss_cold | 3.705 to 4.529 | 1.439 | 4.259 to 4.438 | 1.352 | 1.45 | 7.10 | 28.84 |
| ff_hot | 4.227 to 4.554 | 1.518 | 4.511 to 4.547 | 1.416 | 2.07 | 7.11 | 26.40 |

The CI of d863766 gave the same figures to the last digit (SIGNOFF OPEN on the pending rows
alone; faults 3 of 3). No cold start ended in FAULT; spread 0.5048 to 0.5103%, rj 9.33 to
11.14 ps. At ss_cold the
edge at 2.9125 GHz (band 3 to 2) is the only one in the range: 2.9115 and 2.9135 GHz both took
band 3 at both phases of DIV (VT about 0.59 V), 2.925 GHz band 2 (0.44 V). ss_hot's cold lock
rose from 8.16 us to 9.65 us: a RECENTRE in a run near its 0/1 split. The phase step, still
missed at four corners, read 26.52, 34.26, 20.63, 33.29 and 25.47 ps before (CI of 96f63e8): tt
and ff_hot 7% and 4% more, the others less, ff_cold now inside 20 ps.
