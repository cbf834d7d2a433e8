# loop: model_tracking on the step response (design review W2)

Bench: bench/loop.py at tt (`step_run`, `track_err`). Row model_tracking
(loop.track_err_pct, limit 20%).

## The figure as it was, and why it measured an offset

track_err_pct was the rms difference of the two runs' 32-cycle running means of the edge
error, each less one zero-charge offset (the held-VT deck's), over the rms of the
transistor run's. Over 36 cycles that leaves five means, each holding the whole transient;
a 17 to 39 ps difference of the two loops' settled offsets entered the numerator whole
(150.1% in the CI of 1bcf899, 85.7 and 89.2% in hand runs).

## The figure now

- Three runs from the same state (the behavioural loop's locked state at the counted
  train's compared edge, the held voltages as the transistor deck moved them) on the same
  ratio sequence (the modulator's, from the mirror, checked against the deck's own P_IN):
  the transistor run with the step (first compared error e_T), the behavioural loop with
  the step (first error e_T), and the behavioural loop without it (first error e_T - STEP).
- Each run's step response is its error less the stepless run's, cycle by cycle: the
  modulator's pattern (+-1 ring period, ~340 ps) and the start's own transient go out.
- Each response is taken about its own settled value, its mean over the last N_SETTLED = 8
  cycles; track_err_pct = rms over the cycles after the step (cycle 0, the step, is imposed
  alike on both) of the difference of the two responses, over the rms of the transistor
  one. offset_diff_ps, the two settled values' difference, is printed apart.
- Tests (tests/test_loop.py, Tracking): responses of known shape differences (5% and 30%)
  for steps of +200 and -250 ps come out at 5.000 and 30.000%; a static offset of +40 or
  -25 ps in the transistor run does not move the figure (it goes to offset_diff); a common
  modulator pattern cancels; twice the response is 100%, the opposite one 200%; too few
  cycles, a flat transistor response and a non-finite error raise.

## How many cycles (measured on the behavioural loop)

Scratch runs of the bench's behavioural deck (`track_deck`) at tt: the tt curve, Icp
106.6 uA and zero 579.5 ps (the filter-loaded values of the design review's deck), the
modulator's sequence from edge 5; responses as defined above (stepped less stepless):

| cycles after the step | 5 | 10 | 15 | 20 | 30 | 40 | 45 | 50 | 60 | 80 |
|---|---|---|---|---|---|---|---|---|---|---|
| 200 ps step: response (ps) | 65.8 | -11.3 | -29.1 | -27.9 | -19.0 | -10.8 | -9.2 | -7.5 | -4.0 | -1.8 |
| largest remaining after it (% of the step) | | | | | 9.5 | 5.4 | 4.6 | 3.7 | 2.0 | 0.9 |

The zero's tail (R1 C1 = 270 ns, the zero near fc / 5) falls below 5% of the step after ~45
cycles and 2% after 60. The ring's mean frequency over the 20 cycles (D matched,
notes/loop-counted-train.md) ending at cycle 40, 45, 50 and 60 of the same behavioural
run: -91.0, -74.5, -54.9 and -33.5 ppm (-112.6, -95.4, -70.3, -40.2 with a 250 ps step):
the step's own tail sits close to the lock judge's 100 ppm until ~45 cycles.
Each of the whole deck's cycles costs ~1,480 points (148 a ns): ~21 CPU s on an idle core,
~40 under CI's load. N_STEP is set from these and the tt run's cost below.

## Runs at tt (schematic; signoff sim unless said)

| run | start | cycles | first error: run, intent (ps) | ring at the step | track_err_pct (rms diff / rms) | offset_diff_ps | div_ppm (window) | locked | main points, CPU s (ms a point) | bench cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| hand run, build/work/loop/tt | the model's locked state, one VT move | 40 | 779.5, 781.7 | -151 ppm | 28.7% (20.8 / 72.3 ps) | -54.1 | -201.5 (20) | 0 | 74,277, 1728 (23.3) | 2050 |
| build/sim-B-loop-tt | the settling run's state (the pump on transistors), two moves | 40 | 732.9, 734.1 | -11 ppm | 18.6% (10.4 / 55.7 ps) | -56.5 | -144.4 (20) | 0 | 73,599, 1490 (20.3) | 1744 |
| build/sim-B-loop2-tt (before DIV's own edge in the pump deck) | as above | 50 | 732.9, 734.1 | -11 ppm | 20.66% (10.1 / 49.1 ps) | -55.0 | -68.9 (20) | 1 | 88,409, 1896 (21.5) | 2165 |
| build/sim-M-loop-tt (the pump deck with DIV's own edge, notes/pump-on-filter.md) | as above | 50 | 733.1, 734.2 | -12 ppm | 19.92% (9.85 / 49.43 ps) | -8.5 | -68.5 (20) | 1 | 88,409, 2066 (23.4) | 2426 |

The last run's other figures: band 6, Icp 128.9 uA DC and 109.8 uA on the filter, the filter
deck's zero 568.6 ps, the settling run's locked error 534.1 ps and the model's 581.7 ps at the
same modulator state (the transistor loop settles 47.6 ps under the model), held ring 2.95826
GHz (-0.021% against the curve), VT moves +2.74 and +0.57 mV, power 42.55 mW, err_dev 25.8 ps,
the ring timed over cycles 30 to 50 (the D-matched window).

- The first error lands 1.2 ps under its intent (FIRST_MISS_MAX 5 ps).
- Started from the model's state (first row), the transistor loop met a step 54 ps larger than
  the model's and its ring was 151 ppm slow at the step (one VT move; the held ring moved
  a further -122 ppm between its timing and the step); both are mended (second and third
  rows).
- The transistor loop's answer undershoots twice as far as the model's: -42.7 ps at cycle 13
  against -20.1 ps at cycle 16 (largest difference 25.5 ps, at cycle 13), and carries a
  +-3 ps five-cycle ripple that the stepless behavioural run does not take out. Over 40
  cycles the figure was 18.6% with the transistor response still rising ~0.9 ps a cycle
  at its end (its settled value read before it had died); over 50 it is 20.66%: row
  model_tracking stays unmet, best figure 20.66% with the settled value read after the
  response has died.
- Not found: why the transistor loop is less damped. Two differences from the model are
  measured: its pump's zero in the loop is 48 ps under the filter deck's (offset_diff -55 ps;
  the two-run path sees 38 to 66 ps at the other corners, notes/loop-corner-lock.md), and
  the first VT move gave 466 ppm of the 588 ppm it asked by the curve's Kv (634 MHz/V, the
  secant from 0.597 to 0.667 V), with a drift of the held ring of the order of -40 ppm in the
  same time: the whole deck's local Kv may sit 10 to 20% under the curve's secant, which
  would lower the transistor loop's bandwidth against its fixed zero. Neither was tested
  apart.
- transistor_lock: met over 50 cycles (-68.9 ppm), not over 40 (-144.4 ppm): the lock judge
  needs the ring from ~30 cycles after a 200 ps step on.
- Cost: 2165 CPU s in the signoff sim (36 minutes at 21.5 ms a point); at CI's 26 to 32 ms
  the main run alone is 38 to 47 minutes. The plan's 30 CPU minutes at tt is not met:
  bench loop's limit in signoff/sculptspread.toml is now 60 minutes (was 45).

## With DIV's own edge in the pump's filter-loaded deck (2026-12-22)

The behavioural runs take their bleed from bench detpump's filter-loaded deck. That deck now
drives DIV with the divider's own edge (notes/pump-on-filter.md), so its zero came down from
568.6 to 522.1 ps at tt, beside the settling run's locked error of 534.2 ps. Bench loop at tt
(`signoff sim signoff/sculptspread.toml loop --corner tt -j 1`, build/sim-M-loop-tt,
schematic, beside four corner runs on the 8-core machine): offset_diff_ps -8.5 (was -55.0),
track_err_pct 19.92% (rms difference 9.85 ps over the transistor response's 49.43 ps), row
model_tracking met with 0.08 points of margin, locked 1 (-68.5 ppm over the D-matched 20
cycles), power 42.55 mW, first error 733.1 ps against 734.2 intended. The shape difference
itself barely moved (9.85 against 10.1 ps rms): the transistor loop is still less damped
than the model, cause not found (above); with so little margin the row is met, not settled.
The run's cost: main run 88,409 points, 2066 CPU s at 23.4 ms a point; the bench 2426 CPU s,
over the 30 CPU minutes the plan gives the tt run (pending W8, ci_budget).
