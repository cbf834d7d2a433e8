# model: the lock flag fell for 1.28 us during the spread at tt (cold_lock 46.01 us)

Block: the behavioural model's reference (model/deck.py `ref_source`) and d_cosim; the logic
(lock_det, div_meter) did what it was given.

## The failure

Bench model at tt, after the pump was fitted on its filter and the TRIM table re-derived
(hand run `signoff sim ... model --corner tt`, lock_us = 46.010): in the 2.960 GHz cold start,
which goes on with spreading for a whole triangle period, the lock flag rose at 7.251 us, fell
at 44.881 us and rose again at 46.161 us (128 REF cycles later); the sequencer stayed in
LOCKED. The reference-to-divider edge errors from the divided phase stayed within 230 to 903 ps
(40 to 44.8 us) and no cycle slipped, so the analog loop held lock throughout.

## What lock_det saw

A scratch copy of the logic (build/scratch-C/rtl_dbg: `$display` in lock_det and div_meter,
which changes no output, so the run's time points were the same, 160690) and an `eprvcd` of
the deck's digital nodes, in the same deck:
- no LATE flag after 4.84 us (the node `late`'s last change), so not the 4-in-16 condition;
- every div_meter window after lock counted 64, except one: the window whose snapshots came
  back at the logic's REF cycles 4421 and 4485 counted 66 (off by 2): LOCK fell on it;
- the logic's own count of REF rising edges fell 2 behind the REF node's (4772 against 4774
  over the run), its DIV count stayed equal to the DIV node's: two REF cycles were lost, at
  44.441 and 44.751 us, both inside that window, so its 64 cycles were 66 real periods.

Both lost cycles followed a divided edge 497.7 and 497.5 ps after REF's rise (from the
divided phase; the DIV node rose at +499 ps), with REF high for 0.5 ns: REF fell less than a
picosecond after a divided edge that changed P (P is due 1 ps after the edge, after the fall).
The logic saw REF rise, DIV rise, DIV fall, REF fall (the next cycle's), DIV rise: REF's fall
was never delivered, REF stayed high in the logic through the next rising edge, and that edge
was not an edge. d_cosim's code model, as read (a stored copy of ngspice's source, not
necessarily version 45's): it replays a step's queued inputs in order after the step; an input
whose output change falls more than the instance's delay (1 ps) before the step's end
truncates the step, and the inputs queued after it are dropped as "an alternate future". Which
path dropped the fall here was not traced (the installed ngspice has no debug build). Of the
49 divided edges within 2 ps of REF's fall after lock in that run, two were lost: it rests on
the sub-picosecond placement of the time points, so it follows the simulator's time steps,
and the run before the TRIM table was re-derived (the same pump fit, other codes; 43 such
edges) had none.

## Cause

A model artefact: the deck's REF was a 0.5 ns pulse, so its falling edge sat where the locked
loop's divided edges land (the bleed's offset, 570 ps at tt on the filter, less the
modulator's swing of about a ring period), and d_cosim can lose an input that follows another
within a picosecond. A real reference is a 50% clock, and the logic reads its falling edge
(rc_cal's TRIP flops decide which half of the cycle the trip fell in).

## Fix

`ref_source` makes REF a clock that falls midway between its rising edges (`clock_highs`: 5 ns
at 100 MHz; a phase step shortens or stretches the one cycle it falls in). In bench model's
tt run after the fix, from the lock flag's rise on, the nearest REF and DIV edges of the three
cold starts were a DIV rise 194 ps from a REF rise and a DIV fall 370 ps from a REF fall (a DIV
rise stays 4.09 ns from REF's fall). Bench model prints, for each cold start, the lock flag's first rise, its falls after it and the pairs of
REF and DIV edges closer than 10 ps after it (`crowded_inputs`).

Check, the same deck with only REF's falls moved (build/scratch-C/run_e1): the logic's REF and
DIV counts equal the nodes' at every REF edge of the run, every window after lock counts 64,
the lock flag rises at 7.251 us and stays high to 47.74 us, RCODE 1000 as before; 0 crowded
pairs after the lock flag's rise (8 before it, in acquisition). The same check on bench model's
tt step run after the fix (build/scratch-C/run_step: its deck, 255717 points as in the bench,
the scratch logic): every REF and DIV rising edge reached the logic, though around the steps
edges do come within 1 to 2 ps of each other. Bench model after the fix: see the runs below.

## Runs

All at tt unless said; "hand run" is `signoff sim signoff/sculptspread.toml model --corner C
--out DIR -j 1` of the working tree, model figures.
- Before, hand run (build/sim-A-model2-tt): lock_us 46.010 (2.960 GHz: flag up 7.251, down
  44.881, up 46.161 us); the scratch decks above are its cold_2960 deck re-run unchanged (the
  same 160690 points and the same drop) with the scratch logic.
- After, hand run (build/sim-C-model-tt): lock_us 7.100 (7.10 us at all three carriers, the
  flag up once, 0 falls, 0 crowded pairs after it); bw_min_mhz 4.554, bw_max_mhz 4.622,
  peaking_db 1.371, spread_pct 0.5073, tri_nonlin_pct 3.089, track_err_ps 17.78, step_err_ps
  25.26 (0 slips, 0 searches), rj_ps 10.346. The 2.960 GHz linear figures moved (4.684 to
  4.554 MHz) because the loop values are read at the lock flag's lasting rise, now 7.10 us
  (VT 0.574 V) and before in the spread at 46.16 us (VT 0.553 V); rj_ps moved with them
  (10.502 to 10.346, rj_mash 10.004 to 9.821) and with model/budget.py, which now weights the
  pump's noise by the zero-charge offset bench model fits on the filter (568.6 ps at the
  locked VT) instead of the held-VT ratio I_bleed / I_UP x T (457.1 ps): with the same loop
  values, 10.337 (held ratio) against 10.346 ps, rj_pump 1.050 against 1.130 ps
  (build/scratch-C/rj_ab.py, both budgets run).
- After, hand run at ss_hot (build/sim-C-model-ss_hot): every figure as in the run before
  (build/sim-A-model2-ss_hot: lock_us 8.150, bw 4.256 to 4.831 MHz, peaking 1.684 dB,
  spread_pct 0.5065, step_err_ps 37.34) but two step lines' last digit and the budget's pump
  term, rj_pump 1.421 to 1.537 ps, rj_ps 9.164 to 9.183.

