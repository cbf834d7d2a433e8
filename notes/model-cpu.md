# model: bench model's CPU (471 to 522 cpu_s a corner against a target of 240)

Bench: bench/model.py. CI's whole budget is 200 core-minutes, and the fault lpf_rrep_double
reruns this bench at all five corners, so the bench costs ten runs of CI.

## Where it goes

ss_hot, hand run on the cells of 09:29 UTC (2026-12-21) before the changes below, one
ngspice at a time as under signoff (SIGNOFF_DIR set), eight other simulations on the machine
(load 9 to 11 on 8 cores, so every figure here is higher than CI's): cpu_s 600, of which, from
the decks' end times:

| part | s | whose |
|---|---|---|
| build: OpenVAF, Verilator (vlnggen) | 23 | this bench |
| ring fit: 34 transients (16 bands, bands 0 and 15 on 9 VT points, 2 checks) | ~270 | model/fit.py |
| the ring's C_VT (.ac) | 7 | model/fit.py |
| pump DC sweeps and trim op | 16 | model/fit.py (bench detpump's pump core) |
| detector blind-time deck | 25 | bench detpump's `_blind_run` |
| monitors: rccal, vtmon coarse and fine, pmon | ~70 | bench monitors' functions |
| behavioural runs: cold 2.815 (15), 2.960 with a whole triangle (42), 2.990 (20), step run (64) | 141 | model/deck.py, bench/model.py |
| budget: pump 25, filter 3, ring pre-run 9, ring kicks 65, stage 5 | 107 | model/budget.py |

CI's run of 7b2ba50 at tt: 471 cpu_s (build 15, fit 270, behavioural runs 109, budget 77).

## Changes (no deck run twice, no figure dropped)

1. Ring fit (model/fit.py `_ring_deck`): each deck's first point keeps its generous length
   (from the nominal f, 0.7 x, for the slowest corner); every later point is timed from the
   point before it (its measured period, scaled by the two bands' nominal ratio): 50 steps a
   period, and 1.15 x the wait and crossings. A point that falls short fails its measurement
   and the bench. At tt: 19372 time points against 24789 (-22%); the 34 frequencies within
   0.058% of the CI run of 7b2ba50 on the same cells (worst point), and the check points'
   error 0.084% and -0.076% (with the monotone cubic, notes/model-ring-curve.md).
2. Budget (model/budget.py): the ring's impulse sensitivity from 20 kicks at 10 places in
   place of 40 at 20 (the plan's "20 to 50"): at ss_hot on one loop, the ring's term 2.328
   against 2.407 ps and rj 9.081 against 9.100 ps; the budget's CPU 80 s against 107 s.
3. Divider model (model/div_phase.va): the step bound near a DIV edge is 0.8 of the time left
   (was 0.6), so the approach to each edge takes ~7 steps in place of ~12; the edge still
   lands at most tres (0.25 ps) late unless the ring's rate rises by 25% within one step,
   and its whole swing from lock to a rail is ~11%.

## Results

Work done by a run, before and after (time points; counts do not depend on the machine's
load, CPU seconds do):

| run | ring fit rows | step run points | cold 2.815 GHz points | cpu_s (build / after fit / after behavioural runs) |
|---|---|---|---|---|
| CI of 7b2ba50, tt | 24789 | 456102 | 115144 | 471 (15 / 285 / 394) |
| hand, tt, ring change only (b_tt) | 19372 | 457975 | 115370 | 601 (25 / 355 / 519) |
| hand, tt, all three (f_tt) | 19372 | 405527 | 101603 | 560 (26 / 346 / 479) |
| CI of 7b2ba50, ff_hot | 24807 | 457492 | 116160 | 486 (18 / 299 / 418) |
| hand, ff_hot, all three (f_ff_hot) | 19367 | 412106 | 102489 | 570 (25 / 359 / 484) |

The hand runs' CPU seconds are higher than CI's for the same work: the machine ran 9 to 11
simulations on 8 cores throughout (the build alone took 25 s against CI's 15 to 23). By
count, the ring fit does 22% less, the behavioural runs ~11% less and the budget's kick run
half. On CI's run of 7b2ba50 that is roughly 470 -> ~400 cpu_s a corner (an estimate from
those shares, not a run). Not reached: 240 cpu_s. Under the
changes, what is left is the ring fit (~150 to 200 s), the monitors' decks (~70 s, bench
monitors' functions, not this bench's), the four behavioural runs (~130 s; the step run alone
is sixteen 4 us steps, set by the row's 1.5 to 3 us window and the 1 us pre-step mean) and the
budget (~80 s). Routes not taken, each with its cost: fewer ring points (band weights from
single-bit bands by superposition: w15 differs from the sum of w1, w2, w4 and w8 by 0.053 in
the CI run's fit, ~1.8% of f), fewer steps a ring cycle than the rule's 50, a coarser blind
grid (rounds the blind time up by more), vtmon's fine pass (bench monitors).

Final runs with all three changes (the cells of 10:34 UTC, under the same load): cpu_s 560
(tt), 516 (ss_hot), 606 (ff_cold), 584 (ss_cold), 570 (ff_hot). Open: the target of 240
cpu_s, and a CI run to give the figure under CI's own load.
