# model: bench model's CPU (hand runs: tt 426 -> 320 cpu_s, ss_cold 478 -> 381; target 240)

Bench: bench/model.py. CI's whole budget is 200 core-minutes, and the fault lpf_rrep_double
reruns this bench at all five corners, so the bench costs ten runs of CI.

## Second pass: deck by deck (2026-12-21, 12:54 to 14:30 UTC)

Hand runs of bench/model.py on the cells of 9f5a923, one ngspice at a time as under signoff
(SIGNOFF_DIR set), with signoff's cell list for this bench (SIGNOFF_NETLIST: pfd, cp_sw,
cp_core, lpf, bias, vco_cell, ef, rccal, vtmon, pmon, so that the monitors come from their drawn
cells as in CI), each ngspice run's CPU logged from the bench's children's rusage around it (a
run-time wrapper, not part of the project). Run folders build/work/cpu/NAME: b_ (before, the
code of 9f5a923) and f3_ (after, the code as it stands). The machine ran other simulations
throughout (load 6 to 11 on 8 cores): the same unchanged deck took from 21 to 34 s (the
detector's blind deck) from one run to the next, so one run's CPU against another's says little
below ~20%. Counts of work are given where the runs print them; b2_tt and b2_ss_cold are the
code of 9f5a923 rerun next to f3_tt and f3_ss_cold (b2_tt just before, b2_ss_cold just after),
for pairs under like load; their figures are b_tt's and b_ss_cold's to the last digit.

### Where it goes (CPU s, each ngspice run)

| part | b_tt | b2_tt | f3_tt | b_ss_cold | b2_ss_cold | f3_ss_cold |
|---|---|---|---|---|---|---|
| build (OpenVAF, Verilator) | 22 | 21 | 18 | 23 | 22 | 19 |
| ring fit (two decks) | 164.5 | 149.3 | 114.6 | 190.2 | 161.5 | 151.8 |
| ring C_VT (.ac) | 3.3 | 2.6 | 3.2 | 3.3 | 3.3 | 2.9 |
| pump DC and TRIM | 21.5 | 19.8 | 13.0 | 17.3 | 12.4 | 13.7 |
| filter .ac | 0.5 | 0.5 | 0.3 | 0.5 | 0.3 | 0.5 |
| detector blind | 30.4 | 28.3 | 20.6 | 32.2 | 34.2 | 28.8 |
| rccal | 1.0 | 1.1 | 1.2 | 1.0 | 1.2 | 0.9 |
| vtmon coarse + fine | 48.0 | 41.9 | 32.1 | 51.8 | 49.7 | 38.5 |
| pmon sweeps | 15.8 | 16.3 | 11.5 | 17.2 | 17.5 | 15.3 |
| pmon stuck-UP run | 1.6 | 1.8 | 0.0 | 1.5 | 1.3 | 0.0 |
| behavioural cold 2.815 + 2.990 | 22.9 | 17.8 | 11.4 | 25.3 | 23.5 | 10.2 |
| behavioural cold 2.960 (spread) | 27.0 | 28.4 | 11.8 | 30.4 | 27.5 | 13.9 |
| behavioural step run | 48.3 | 36.9 | 19.9 | 47.5 | 46.5 | 20.9 |
| linear decks | 0.1 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 |
| budget pump + bias .noise | 18.1 | 15.1 | 16.2 | 19.8 | 20.6 | 17.1 |
| budget filter .noise | 0.4 | 0.2 | 0.4 | 0.4 | 0.4 | 0.2 |
| budget ring pre-run | 6.7 | 5.7 | 5.2 | 8.0 | 7.8 | 5.4 |
| budget ring kicks | 33.3 | 27.4 | 32.0 | 37.8 | 33.4 | 33.5 |
| budget stage .noise | 3.2 | 2.5 | 1.9 | 2.5 | 2.8 | 1.9 |
| the bench's own Python (reading the runs, the modulator's sequence) | 12 | 9 | 7 | 11 | 12 | 6 |
| cpu_s | 480 | 426 | 320 | 521 | 478 | 381 |

By counts, the changes take out about a sixth of the work: the ring fit 9.5% of its time points
(~14 s at b2_tt's load), the pump deck ~6 s, pmon's unused run ~2 s, the behavioural runs 37% of
their time points and ~8% of the CPU a point (the ring's iterations; ~35 s), the bench's Python
~2 s: ~60 s of b2_tt's 426, so ~365 s at that load. The rest of a pair's difference is the load:
the decks that did not change (blind, rccal, vtmon, pmon's sweeps, the filter's .ac, the
budget's pump, filter and stage decks) took 105.9 s in b2_tt against 84.3 s in f3_tt, and 125.4
s (b_ss_cold), 126.7 s (b2_ss_cold) against 103.2 s (f3_ss_cold).

### Changes

1. Ring fit (model/fit.py `_ring_deck`): each point after a deck's first ran to 1.15 x 8.5
   estimated periods after the wait, and crossing 7, the last one read, came at most 0.745 of
   the way through the run (both corners, every point): the rest was simulated for nothing. The
   tail is now 0.5 period (1.15 x 7.5 periods): a period up to ~20% longer than its estimate
   still reaches crossing 7 (the runs' periods were 0.96 to 1.05 of their estimates). 19372 ->
   17533 time points at tt, 19555 -> 17702 at ss_cold, and every point's crossings
   byte-identical at both corners (so the time points before a run's end do not depend on its
   length).
2. The pump's trim scale (model/fit.py `_pump_deck`): sixteen operating points, each from
   scratch (~700 Newton iterations, ~1.3 s at tt), replaced by four DC sweeps of TRIM1 and TRIM0
   (one for each TRIM3 TRIM2), each point starting from its neighbour's solution: the 16
   currents the same to the 7 printed digits (a probe of the deck at tt: 14.5 s against 20.3 s).
3. pmon: the model reads the UP and DN late times only, so it calls bench monitors' `pmon_sweep`
   twice in place of `pmon_late`, whose stuck-UP run it never read (1.6 s).
4. ring.va: the carrier's sin(phi) and cos(phi) outputs, read by no block, are gone. At the
   behavioural deck's 20 ps to 2 ns steps they swing from one point to the next (the carrier's
   period is ~340 ps), and the Newton solve took ~23% more iterations a point for them: a 6 us
   cold start at tt (probe), 165646 -> 128210 iterations, 41338 -> 41253 points, 3.99 -> 3.69 s;
   the run's end state the same to 9 digits in the phase.
5. The behavioural runs write 11 vectors, not 14 (the ratio, rccal's START and PRESET were never
   read), and the bench reads only the value columns (wrdata repeats the time with each): the
   bench's own Python 12 -> 9 s.
6. The divider's step bound (model/div_phase.va). The time step was bounded to 0.8 of the time
   left to the next DIV edge plus 0.25 ps, so that the first point after the edge, where the
   logic sees it, lands within 0.25 ps. That bound shrinks faster than the step it allows, so
   ngspice's truncation check rejected about one step in three near each edge, and the
   approaches took about two thirds of the deck's points (a 6 us cold start at tt: 52686 steps,
   11370 of them rejected, 41253 points; with the bound off, a probe whose figures are not
   usable, 15222 points). Now the time to a target 0.125 ps past the edge is cut into equal
   steps of at most 2 ns: the bound at each new point equals the step just taken, so it is not
   rejected (the same run: 24370 steps, 2295 rejected, 21970 points, 1.97 s against 3.69 s). The
   point after the edge lands later, by the rate's rise over the last step (the pump's current
   moves VT between REF and DIV): 0.20 ps on average and 0.44 ps at most in the locked loop,
   against 0.07 and 0.15 ps; nearly all of it a constant delay, which moves no figure (the bench
   reads its edges from theta). The four behavioural runs at tt: 863,277 -> 542,932 points.

### Figures before and after

| figure | b2_tt | f3_tt | change | b2_ss_cold | f3_ss_cold | change |
|---|---|---|---|---|---|---|
| fit_ring_err_pct | 0.084 | 0.084 | 0 | 0.030 | 0.030 | 0 |
| fit_icp_ua | 128.89 | 128.89 | 0 | 133.64 | 133.64 | 0 |
| fit_bleed_pct | 4.52 | 4.52 | 0 | 4.49 | 4.49 | 0 |
| fit_overlap_ps | 144.9 | 144.9 | 0 | 195.0 | 195.0 | 0 |
| fit_blind_ps | 40 | 40 | 0 | 120 | 120 | 0 |
| fit_r1c1_cal_ns | 270.0 | 270.0 | 0 | 268.4 | 268.4 | 0 |
| lock_us | 7.100 | 7.100 | 0 | 7.100 | 7.100 | 0 |
| bw_min_mhz | 4.263 | 4.263 | 0 | 3.211 | 3.211 | 0 |
| bw_max_mhz | 4.667 | 4.667 | 0 | 4.660 | 4.661 | +0.02% |
| peaking_db | 1.370 | 1.370 | 0 | 1.597 | 1.597 | 0 |
| spread_pct | 0.5094 | 0.5094 | 0 | 0.5080 | 0.5081 | +0.02% |
| tri_nonlin_pct | 2.895 | 2.886 | -0.31% | 2.400 | 2.391 | -0.37% |
| track_err_ps | 16.91 | 16.95 | +0.24% | 18.04 | 18.07 | +0.17% |
| step_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| step_searches | 0 | 0 | 0 | 0 | 0 | 0 |
| step_err_ps | 23.89 | 24.07 | +0.75% | 114.51 | 114.24 | -0.24% |
| rj_ring_ps | 1.673 | 1.673 | 0 | 1.939 | 1.939 | 0 |
| rj_pump_ps | 0.927 | 0.927 | 0 | 0.940 | 0.940 | 0 |
| rj_filter_ps | 0.387 | 0.387 | 0 | 0.282 | 0.282 | 0 |
| rj_bias_ps | 2.545 | 2.545 | 0 | 2.707 | 2.707 | 0 |
| rj_divider_detector_ps | 0.062 | 0.062 | 0 | 0.050 | 0.050 | 0 |
| rj_mash_ps | 9.699 | 9.700 | +0.01% | 7.481 | 7.482 | +0.01% |
| rj_ps | 10.216 | 10.216 | 0 | 8.248 | 8.248 | 0 |
| cpu_s | 426 | 320 | -24.88% | 478 | 381 | -20.29% |

The ring fit's crossings are byte-identical at both corners, and the pump, filter, detector and
monitor fits, the lock and the peaking are the same to the printed digit (the bandwidth and the
spread's depth too at tt; at ss_cold bw_max_mhz and spread_pct move by one printed digit). The
behavioural runs' time points moved (changes 4 and 6, and the trim scale now read to 9 digits,
not 7, change 2): the step, tracking and nonlinearity figures by under 1% (step_err_ps at tt by
+0.75%, its largest; the sixteen steps each by -0.14 to +0.22 ps), and the budget, which runs at
the VT the behavioural run locked at, by 0.01% at most.

### Measured and not taken

- KLU: on the ring decks ~17% less CPU, but at ss_cold it fails the bench (notes/model-klu.md).
  On the detector's blind deck (29.8 s against 30.4 s), vtmon's coarse staircase (18.1 against
  17.0 s), pmon (5.1 against 4.7 s), the pump's DC deck (21.4 against 20.3 s) and a 6 us
  behavioural run (5.2 against 4.7 s, and other time points): no gain.
- Verilator's own library at -O0 (`-MAKEFLAGS OPT_GLOBAL=-O0`): the build 18.5 -> 13.5 s, but
  three pairs of 6 us behavioural runs took 4.50 against 4.15 s on average (+8%); -O2
  throughout: no faster.
- The budget's .noise sweeps cut to 10 kHz to 100 MHz (the band read): no gain to measure. The
  pump deck's time is its six operating points (4431 Newton iterations in all), not its 564
  noise frequencies.
- The trim sweeps with TRIM0 and TRIM1 stepped by 0.3 V: 5 x the iterations (gates at mid-rail).

### What is left, and the ways on

After the changes (f3_tt, f3_ss_cold): ring fit 115 to 152 s (34 points at 50 steps a period,
the kit's rule for frequency, ~8.6 periods each: the point count is what is left there),
monitors 45 to 55 s (bench monitors' functions: vtmon's two staircases 32 to 39 s), budget 56 to
58 s (ring kicks 32 to 34 s), behavioural runs 43 to 45 s, detector blind 21 to 29 s (bench
detpump's deck), build 18 to 19 s, pump 13 to 14 s. 240 s is not reached. Routes not taken here:
vtmon's coarse and fine staircases and the blind deck are those benches' measures; fewer
behavioural runs (the spread run and the step run are two cold starts at 2.960 GHz, but with
spreading on and off, and the step figure depends on the modulator's state at each step).

## First pass (2026-12-21, morning)

### Where it went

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

### Changes (no deck run twice, no figure dropped)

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

### Results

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
