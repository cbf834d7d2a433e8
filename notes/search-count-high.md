# band search: a count read high locked band 3 on the ring's bend at ss_cold

## The failure

At ss_cold a cold start at 2.9136 to 2.9151 GHz (target 1860/16 = 116.25 counts) whose two
last search counts both read one edge high (band 2: 121 for 120.03 expected, band 3: 116 for
115.24; about one cold start in 40 by the start phase of DIV) took band 3 through the 2/3
split (1/16): 16 x 4 < 1 x 80. Band 3 reaches 2.9151 GHz only at VT 0.624 V on the ring as the
level loads it, where its gain is 464 MHz/V (about 600 below 0.59 V); with TRIM (3, 2) = 0011
the loop's bandwidth was 2.97 MHz at the spread's top, 1.67 dB of peaking (the behavioural
loop fitted at the corner, the ring run as spice/sculptspread.spice loads it at a 1 ps step,
its gain over +-25 mV on transistors: the finding's run, not repeated here; this bench's own
runs of such starts are below). bw_low (3 MHz) missed by 1.1%.

## Cause

SEARCH_SPLIT and the TRIM table were derived on a ring fit whose frame ran faster than the
ring as the level loads it. The fit took bench osc's frame: 15 fF on P0/N0 for the output
buffer, 120 fF on CKP/CKN for the divider's clock input, none of the level's routes. The
level puts Cw_p0 and Cw_n0 (10 fF each), the output buffer with the serializer's input behind
it, and the divider there. At ss_cold, band 3, VT 0.60 V (hand runs of model/fit.py's ring
deck, 2026-12-23, schematic): 2.9163 GHz in bench osc's frame, 2.8974 GHz with the buffer,
its load and the routes in place of CBUF (-0.65%), 2.8972 GHz with the divider itself in place
of CGCK as well (-0.01% more, at 2.5 times the CPU). On the fast fit (rtl/trim_table.py's
earlier FIT) band 3's expected count at the search's VT was 115.82 (band 2's 120.66), so a
count read high, 116, put the target of 116.25 0.43 edge above band 3's own frequency: the fit
had band 3 reach 2.9151 GHz at 0.599 V, 600 MHz/V. On the level-loaded fit it is 115.08 (band
2: 119.87), 1.17 edges below the target: 0.636 V, 368 MHz/V on the fit, on the bend that the
varactor biases leave at ss_cold (W4), a gain far more than the table's 8% allowance below.

The band-edge rows did not show it: they start 1 MHz and 12.5 MHz either side of each edge
that the fit predicts at DIV phases 0 and 0.5; on the fast fit a high count landed near
0.59 V, and two phases seldom catch both counts high.

## The bench made to show it

- The ring fitted as the level loads it (model/fit.py `_ring_frame`, LEVEL_LOADS): bench osc's
  frame with the output buffer cell and the serializer's pi load (as bench loop's whole deck)
  in place of CBUF, and the level's routes on P0, N0, VT, VCM and the bias lines; CKP/CKN keep
  CGCK for the divider's clock input. Each fit also times band 3 at 0.6 VDD in that frame and
  with the whole divider (spice/divider.spice, word 13, its own supply rising from 0 in 0.2 ns)
  in place of CGCK, and prints the difference (fit_ring_divider_pct). bench model's cells now
  include outbuf, div23_cml and cml2cmos.
- The counts read high (rows count_high_bw_low, count_high_bw_high, count_high_peaking in
  signoff/sculptspread.toml): for each band that a carrier of 2.815 to 2.990 GHz reaches on the
  fit, the carrier where the search hands it its highest target (below the split with both of
  the search's last two counts one edge high, or at its own count read one edge high), run at
  the start phase of DIV that makes both counts read high and at the one that makes neither do,
  and judged as the band edges are: both ends of the spread, the ring's gain on transistors at
  the locked VT +- 25 mV. The phases come from an earlier cold start at the corner whose search
  made the same trials (the same count windows), else from a run at phase 0 at that carrier:
  DIV's phase at each window's REF edges (bench/model.py search_windows: a trial set at REF edge
  n reaches the pins at n + 2, div_meter requests its snapshots at n + 18 and n + 82). Every
  cold start's windows are replayed through band_search's rule (search_replay) and must give
  the band and TRIM the logic chose, or the bench fails; each count-high run prints the counts
  it read against the expected ones.

The pre-mend logic (SEARCH_SPLIT 2 8 1 0 8 8 6 6 8..., the TRIM table on the fast fit) with
this bench at ss_cold (hand run, 2026-12-23; model, the ring's gain on transistors):
at 2.9135 GHz (band 3's highest target below the 2/3 split with both counts high: 116.19 on
counts 120 and 116, expected 119.866 and 115.078) the start phase 0.788 read both high and
took band 3: VT 0.632 V at the spread's top, 424 MHz/V on transistors, TRIM 0011,
count_high_bw_low 2.685 MHz, 1.791 dB (3.516 MHz at the bottom); phase 0.640 read neither and
took band 2 at 0.454 V, 4.427 MHz. Row count_high_bw_low missed; the bench's other rows met
but phase_step (41.00 ps, as with the mend).

## Fix

SEARCH_SPLIT and the TRIM table are derived (rtl/trim_table.py) on bench model's fits at the
five corners with the ring as the level loads it (schematic netlists of 17:10 UTC,
2026-12-23), and every case is taken on the ring shifted by -1 to +1 count in eighths
(SHIFTS): the counts floor(s x the fit's), the lock where the shifted band reaches the carrier
(the fitted ring at f / s), so the split and each entry hold wherever the counts' fractional
parts fall. The shifts and the readings (each count one edge up or not) now give each entry
its own cases, so the entry no longer also takes its neighbours' (that rule stood for a count
one edge off). A case where an end band locks beyond vtmon's CHI or CLO is left out of the
table (the ring's range: RECENTRE has no band to go to). The splits are now 2 at 0/1, 6 at
1/2, 0 at 2/3 and 3/4, 6 at 6/7 and 7/8, 8 elsewhere: at ss_cold the search never takes band 3
below the 2/3 split above its own count, so the fault's start takes band 2 at 0.45 V.

Attempts on the way (hand runs of rtl/trim_table.py, 2026-12-23, the linear loop on the fits):
- the shifts with each entry still taking its neighbours' cases: no code held an entry at
  ss_hot (band 0, positions 2 and 3): the estimate read 2.75 to 5.01 MHz, 2.06 dB there.
- without the neighbours but with the end band beyond CHI kept: band 0 at ss_hot, 2.99 GHz on
  the ring one count slow, locks at 0.72 V, 2.86 MHz, 2.01 dB; RECENTRE cannot go faster, so
  such cases are the ring's range and left out.
- the phases from an earlier run at the corner, timed as if every window kept that run's REF
  edges: 3 of the 16 count-high runs at the five corners (two at ss_hot, one at ff_hot) missed
  the reading aimed at. div_meter's
  done comes a REF edge earlier or later with DIV's phase at the second snapshot (the echo at
  the third DIV edge after the request), so the later windows move by a REF period, about 1.6
  DIV cycles; search_at_phase now times each window from the handshake (it gives every window
  of those runs to the REF edge) and count_phases takes the phases from it.
- with that timing but DIV's phase counted from theta's first point, which lies ~0.003 cycle
  past the start phase: 1 of 16 missed (ff_hot, 2.8320 GHz, band 11's count 0.002 cycle from
  its edge); the phase is now counted from the start phase the run took.
- a count-high run at tt (the earlier logic, phase 0.915) crept at 4.45 us, 10 fs of simulated
  time each 20 s, until its 900 s time-out, so the bench failed: the stall watch took any
  printed change for progress. It now needs the time to move by 1 ns within STALL_S
  (bench/spicelib.py STALL_DT), and such a run is run again at a phase moved by a thousandth.

The table's estimate (rtl/trim_pkg.sv's comment; the linear loop on the fits, model) over 2.80
to 2.99 GHz on the rings shifted by up to one count: 3.79 to 4.61 MHz and 1.45 dB at tt, 2.87 to
4.86 MHz and 2.01 dB at ss_hot, 3.91 to 4.61 and 1.34 at ff_cold, 3.19 to 4.72 and 1.59 at
ss_cold, 3.76 to 4.61 and 1.64 at ff_hot. ss_hot's 2.87 MHz and 2.01 dB are band 0 at 0.70 to
0.71 V, just inside CHI, at 2.985 to 2.99 GHz on the ring 0.75 to 0.875 count slower than the
fit: the ring's range at ss_hot (W4). On the fits' own rings: 3.80 to 4.61 MHz (tt), 4.00 to
4.86 (ss_hot), 3.91 to 4.60 (ff_cold), 3.19 to 4.56 (ss_cold), 3.94 to 4.61 (ff_hot), at most
1.77 dB. At ss_cold band 3's entries (positions 1 and 2) span VT 0.51 to 0.59 V over the
shifts and readings, 1.41 : 1 in bandwidth at one code, just more than the rows leave with the
ring's gain 8% either side of the fit's; the code kept, 0011 and 0100, reads 3.19 MHz at worst
on the fit.

## After the fix

Hand runs of bench model at each corner through `signoff sim` (2026-12-23; model: the
behavioural loop fitted to the schematic blocks, the edge and count-high rows with the ring's
gain on transistors):

| corner | count-high bw (MHz) | count-high peaking (dB) | edge bw (MHz) | edge peaking (dB) | bw at the three carriers (MHz) | peaking (dB) | reach_margin | lock_us | step_err_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.997 to 4.720 | 1.396 | 4.072 to 4.337 | 1.396 | 3.955 to 4.422 | 1.417 | 1.61 | 7.10 | 35.33 |
| ss_hot | 4.018 to 4.848 | 1.773 | 4.244 to 4.613 | 1.792 | 4.126 to 4.508 | 1.672 | 1.32 | 9.66 | 44.17 |
| ff_cold | 4.159 to 4.853 | 1.300 | 3.924 to 4.622 | 1.331 | 4.036 to 4.394 | 1.309 | 1.87 | 6.99 | 25.83 |
| ss_cold | 3.116 to 4.478 | 1.613 | 3.675 to 4.500 | 1.449 | 4.209 to 4.336 | 1.349 | 1.77 | 8.60 | 41.00 |
| ff_hot | 4.367 to 4.609 | 1.473 | 4.527 to 4.672 | 1.393 | 4.205 to 4.506 | 1.519 | 1.89 | 7.11 | a slip |

No cold start ended in FAULT; every count-high run read the counts aimed at; spread 0.5053 to
0.5120%, rj 9.53 to 11.36 ps; the fit's frame against the whole divider on CKP/CKN: 0.012 to
0.027% (fit_ring_divider_pct). The count-high carriers: 2.8947 GHz band 7 (tt), 2.9339 GHz
band 0 and 2.8446 GHz band 1 (ss_hot), 2.9072 GHz band 14 and 2.8195 GHz band 15 (ff_cold),
2.9088 GHz band 3 (ss_cold, its own count read high: 0.621 V, 475 MHz/V, TRIM 0100, 3.116 MHz;
read low it takes band 2 at 0.447 V, 4.478 MHz), 2.9198 GHz band 11 and 2.8320 GHz band 12
(ff_hot). 381 to 475 CPU s a corner.

The earlier logic (the split and table before this fix) with the same bench, hand runs the same
day: phase_step 35.33 ps at tt, 43.31 at ss_hot, 25.27 at ff_cold, 41.00 at ss_cold and a slip at
ff_hot, against the CI of d863766's 28.32, 33.94, 18.79, 28.84 and 26.40 on the fast fit: the
phase step moved with the level-loaded ring, on which each carrier locks higher in VT (at
2.960 GHz on the two fits, rtl/trim_table.py's locked VT: band 6 at tt 0.600 against 0.629 V,
band 2 at ss_cold 0.491 against 0.516 V, band 10 at ff_hot 0.623 against 0.653 V), within 2.2% of the
earlier logic's with the mend at every corner (44.17 against 43.31 ps at ss_hot, 25.83 against
25.27 at ff_cold, the same at tt and ss_cold, a slip at ff_hot both ways). count_high_bw_low
there (the phases by the first cut of count_phases; at ss_cold both readings came as aimed):
3.997 MHz at tt, 4.128 at ss_hot, 3.978 at ff_cold, 2.685 at ss_cold (missed), 4.277 at
ff_hot.
