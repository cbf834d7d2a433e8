# loop: the tt run from the behavioural loop's settled state, with a phase step

Bench: bench/loop.py at tt (`step_run`; rows transistor_lock, power, model_tracking and the
first way of row corner_lock). Run: build/work/step/tt, a hand run of 2026-12-21, schematic,
the cells of this tree, the machine at a load of 9 to 10 on its 8 cores; then
build/work/step2/tt (the same, load 6 to 10) with the clearing edges before the train
(notes/loop-pump-history.md), 34 cycles and no pre-run A. The bench as it now stands (the
clearing edges and 36 cycles) has not run at tt.

## What the run does

The whole transistor deck starts from the behavioural loop's settled state (the loop's
bleed set to the measured zero-charge offset), the filter and the pump's gate held, the ring
level's slow nodes held at their operating point through the supplies' ramp. In one ngspice
session it times its held ring from 38 ns over 52 periods, stops at 56.5 ns, moves the three
held voltages by (f0 - f) / Kv (`alter`), deletes the stop and resumes; the reference train
follows the first divided edge after 58 ns, leading it by the offset plus 100 ps, and the
filter is let go 0.5 ns before it. locked is judged over the last 16 of the cycles after the
step (16-cycle running means: the 32 of the old 0.69 us run would need 66 cycles).
track_err_pct is the plan's figure: the rms difference of the two runs' 32-cycle running
means of the edge error, over the rms of the transistor run's, each less the offset. The
behavioural loop (bench/behav.py) starts from the same held voltages, the same first edge
error and the ring at the whole deck's held frequency, with the divided edges at the
cumulative counts of the transistor run's own ratio sequence, so the modulator's term is
common to both.

## Figures (build/work/step/tt, schematic)

band 6, icp_ua 128.9, mos 499, hbt 18, zero_offset_ps 506.3, vt_behav_v 0.6347, cvt_pf
0.565, kv_mhz_v 633.8; ring_held_ghz 2.96143 (ring_vs_curve_pct +0.049), dv_mv -2.25,
ring_moved_ppm +50 (the held ring after the move), ref_start_ns 73.0; main_points 87,232,
main_run_s 2989, main_ms_a_point 34.3 (ngspice's analysis time, wall clock under that load);
first_err_ps 381.3 (behavioural 381.4); locked 1 (div_ppm 54.4, err_dev_ps 25.5,
err_mean_ps 543.8, vt_v 0.6326); power_mw 42.8; track_err_pct 85.7 (track_rms_ps 18.1,
track_ref_ps 21.1); run_s 3334; cpu_s 2653.

## Failures

1. **Cost.** 2653 CPU s against the aim of 20 CPU minutes. The main run was 87,232 points for
   ~445 ns (196 a ns: 50 a ring period and the reference's, the trigger's and the
   modulator's edges), ~28 CPU ms a point at that load (14.6 on an idle machine). The
   steps before it took ~5 minutes (the band search ~1, level_curve ~2.5 at four VTs).
   The second run (34 cycles, no pre-run A): 83,429 points, 2371 s analysis time, 28.4 ms a
   point; the bench 2561 CPU s. On an idle machine (14.6 ms a point) ~87,000 points would
   be ~21 CPU minutes before the ~4 of the steps: still over. Not tried: an earlier
   frequency window (the ring moves 0.03% from 20 to 45 ns at tt), a smaller step (the
   tail below), fewer time points at the reference's and trigger's edges.
2. **track_err_pct 85.7% (limit 20%).** Cycle by cycle (track_err.txt): the transistor run's
   edge error is 25 to 69 ps below the behavioural one's in cycles 1 to 9, then 29 to 48 ps
   above it from cycle 15 to the end. The first part is the pump's history before the train
   (the deck left DN on from the divider's first edge at ~13 ns to its clearing edge at
   ~64 ns, and the first cycle took extra charge: notes/loop-pump-history.md; fixed since,
   not run at tt). The second is the offset: the transistor loop settles at ~544 ps
   (err_mean_ps over its last 16 cycles, the ring still 54 ppm off), the model's bleed at the
   charge deck's 506 ps. Not the VT: the same charge deck at the loop's VT (0.635 V, a hand
   run with the deck's hold moved) gives 502 ps. Not found: what moves the whole deck's
   offset by ~37 ps (4.8 fC a cycle at 129 uA); the ring's tuning port draws 70 pA at its
   operating point (ring_op), so a DC load of the order needed (~0.5 uA) would have to come
   from the running ring or from the divider's own DIV edge, which the charge deck drives
   from a source.
3. **The ngspice session's stop.** A `stop when` breakpoint stays set after `resume` and
   stops the run again at once; `delete` takes the breakpoint's number, which it shares with
   the `save` lines (a `delete 1` with the saves first drops a saved vector). The stop is
   written before the saves and deleted as number 1; ngspice's `doAnalyses: pause requested`
   line is let through the bench's error check for this run only.

## The second run (build/work/step2/tt: the clearing edges, 34 cycles, no pre-run A)

ring_held_ghz 2.96174 (+0.059% against the curve), dv_mv -2.75, ring_moved_ppm -10.3,
ref_start_ns 73.0; main_points 83,429, main_run_s 2371, main_ms_a_point 28.4; first_err_ps
383.6 (behavioural 383.8); **locked 0**: div_ppm +214 (limit 100), err_dev_ps 20.6,
err_mean_ps 549.7, vt_v 0.6335; power_mw 42.8; track_err_pct 89.2 (track_rms_ps 27.1,
track_ref_ps 30.4); run_s 2603; cpu_s 2561.

- The first cycles now follow the behavioural loop: the difference is -1 to -18 ps in
  cycles 1 to 5 (-25 to -69 in the first run); the clearing edges took the pump's history
  out. The offset part stays: +27 to +48 ps from cycle 10 to the end, the transistor loop
  settling at ~545 ps against the model's 506.
- Not locked: over the last 16 of 34 cycles the ring was 214 ppm fast; the first run (36
  cycles, the first cycle's extra charge in it) gave 54 ppm over its last 16. Cause: the
  step's tail. The phase error integrated over the step's first cycles moves C1 (100 ps
  over ~5 cycles at 129 uA is ~64 fC, ~2 mV on 30 pF, ~1.4 MHz at 634 MHz/V), which the
  zero's time constant (R1 C1 = 270 ns) then takes out, so 100 ppm over a 16-cycle window
  is reached only some 300 ns after the step, and the transistor loop's 37 ps offset
  mismatch makes its own step larger than the model's. Fix in the tree: N_STEP back to 36
  (the configuration of the run that locked, now with the clearing edges; not run). A run
  long enough to judge the tail with margin (the old 64 judged cycles) does not fit the
  bench time; a smaller step would shorten the tail in proportion.

## Since (design review W2, W3)

The tt run is now placed from a counted modulator state, starts from the transistor loop's
own locked state (the two-run path's settling run) with a 200 ps step, and runs 40 cycles;
model_tracking is taken on the step response: notes/loop-counted-train.md and
notes/loop-tracking.md.
