# loop: the reference train placed from a counted modulator state (design review W3, W8)

Bench: bench/loop.py (`counted_run`, `step_run`, the two-run path's run 2). Runs: scratch
decks and short copies of the bench's own runs (2026-12-21, schematic, the cells of this
tree, hand runs with the machine at a load of 4 to 7); the bench's full runs are in
notes/loop-tracking.md (tt) and notes/loop-corner-lock.md (the other corners).

## Causes

1. **The train's period.** `t_train = th + 1/FREF - t_lead` placed the train as if the
   captured divided edge's period were 1/FREF; it is (16 + P0)/f, and P0 was not known
   before the run. At tt the intended 606 ps became 718.9 and 381 ps in two runs.
2. **The modulator's phase.** Even with P0 right, a locked fractional-N loop's edge error is
   its mean plus D/f, D the cumulative deviation of the divided periods from the mean ratio
   (rtl/mash2.sv at N = 29.6: D = 0, -0.6, -0.2, +0.2, +0.6, ... ring periods from reset,
   repeating every five cycles with a slow drift from the second stage). A state handed on
   from a run at the mean ratio is a step of up to a ring period (~340 ps).
3. **The reference's and the capture's own timing.** The train's edges were a B-source
   step (`sin() > 0`) through 1 kOhm into 20 fF, and the captured edge's time came from an
   XSPICE flip-flop: a B-source step and a digital event both land on the first time point
   after their instant (up to a step, 6.76 ps, late), and the RC put the reference's 50%
   crossing ~14 ps after its time. A short copy of the tt run with only causes 1 and 2
   mended gave its first error 18.3 ps under the intent (700.8 against 719.0 ps).

## The counted train

- mash2's reset is held (P = 0, divide by 16) until the first falling DIV edge after
  T_REL (20 ns at tt, 8 ns in the two-run path; a flip-flop clocked by the inverted DIV),
  and a shift register of four
  flip-flops clocked by DIV counts the rising edges after it; the fourth is the captured edge.
  The modulator has then been clocked exactly four times, so every ratio from the captured
  edge on is known before the run (`mash_ratios`: the period started by the m-th edge after
  the release takes the word of edge m - 1, the first divides by 16). The mirror
  (`mash_words`) is checked against rtl/mash2.sv in d_cosim in every run (`mash_check`, 64
  clocks from reset, a deck of the RTL alone clocked by a source), and the whole deck's own
  P_IN before every divided edge from the captured one on is checked against it after the
  run (`check_sequence`); either mismatch is a bench error.
- The captured edge's time TH is an analog integral that DIV's own rise turns off (1 A into
  1 F, turned down linearly from 0.4 to 0.6 VDD), armed 1 ns after the falling edge that
  follows edge 3 and latched 0.2 ns after the digital capture: the 50% crossing to a fraction
  of a ps.
- The reference's train edges are linear 20 ps ramps in time (REF_RAMP), centred on their
  times, with no RC after them; runs 1 and 3 use the same ramp (a pulse source started 10 ps
  early).
- The compared divided edge is edge 7 (J + K_PRE + 1), `span` = 89 ring periods after TH at
  N = 29.6 (the periods of ratio 30, 30, 29 started by edges 4, 5, 6). The session stops
  0.2 ns after TH, times the ring up to it (tt: 16 periods from 1 ns after the first VT
  move, then moves the held voltages again by what is left and places the train for the
  carrier; the two-run path: 58 periods from 12 ns, no move), and sets the train's start
  d0 = span / f - K_PRE / FREF - e_c, so that the train's third edge meets edge 7 at e_c. A
  last stop ends the run after its last compared cycle. The first two train edges
  meet edges 5 and 6 with the filter still held (K_PRE = 2): the pump enters the compared
  cycles from its periodic state in lock, not from the clearing edges' long DN pulses.
- e_c is the locked state's error for that modulator state: the two-run path's settling run
  (the pump on transistors) at edge 7 after it has run the mean ratio and then the
  modulator's periods from reset into it (`settle_marks`), plus STEP at tt. The behavioural
  runs of model_tracking start from the model's own locked state there (`behav_settle`).
- The captured edge must come after the held ring has been timed (and at tt moved): at
  least 16 + 29 + 30 ring periods (25.3 ns) after the release; the bench checks it. The
  release waits for a falling DIV edge, so the captured edge comes up to ~31 ns after T_REL
  (TH_MAX 35 ns; a first try with 32 ns failed at ff_hot with the edge at 53.02 ns).
- First errors against their intents (the runs of notes/loop-tracking.md and
  notes/loop-corner-lock.md): tt -1.2 ps, ss_hot +3.6, ff_cold -2.2, ff_hot +0.3 ps (ss_cold
  +676.7 ps: the divider miscounts a pre-train period there).

## Points a ns (W8)

| deck (tt, 25 ns from the start, scratch) | points a ns | step (5 / 50 / 95 percentile) |
|---|---|---|
| whole deck, no modulator, no train | 148.0 | 6.757 / 6.757 / 6.757 ps |
| with the modulator (d_cosim, adc and dac bridges) | 190.8 | 4.96 / 5.22 / 5.66 ps |
| with the counted train only (flip-flops, bridges) | 193.8 | 4.94 / 5.21 / 5.64 ps |

The extra points are spread evenly over the run, not at the reference's or the divider's
edges: ngspice sets trtol to 1 (from 7) as soon as a deck holds an XSPICE `A` device (its log
says "Reducing trtol to 1 for xspice 'A' devices"), and the truncation-error control then
keeps the step near 5.2 ps instead of the 6.76 ps (50 a ring period) the deck asks. `set
xtrtol=7` in the control block (ngspice's own variable for it) gives back the default; the
short tt copy of the step run then ran 149 points a ns (29,406 points for 197 ns) against 197
before. The behavioural decks (runs 1 and 3, the tracking runs) are not changed.

The same tt deck (the counted train from the scratch state of step 1 and 2, a 200 ps step, 13
compared cycles, both VT moves), run with ngspice's trtol of 1 and with `xtrtol=7`
(build/scratch-B/trtol, hand runs, schematic, 2026-12-21):

| | trtol 1 (as before) | xtrtol 7 |
|---|---|---|
| points, CPU s | 42,532, 786 | 32,122, 600 |
| held ring, VT held (GHz) | 2.96191 | 2.95950 |
| first VT move, second (mV) | -3.02, -0.07 | +0.80, +0.33 |
| edge errors of the 13 cycles (ps) | 780.0, 542.9, 654.1, 763.5, 862.7, 608.7, 363.9, 482.5, 608.4, 728.5, 496.1, 272.5, 411.2, 554.9 | 779.4, 542.0, 652.9, 762.0, 861.0, 606.7, 361.8, 480.2, 605.9, 725.8, 493.4, 269.6, 408.1, 551.8 |
| ring over the last 4 cycles, power | +988 ppm, 42.529 mW | +1000 ppm, 42.529 mW |

The loop's answer moves by 0.6 to 3.2 ps a cycle and the power not at all; the ring's own
frequency with VT held moves by 0.08% (the trapezoidal rule's phase error falls with the
step: ~0.13% at 50 points a period), which the held voltages' move takes out. The ring's
curve (`level_curve`, no XSPICE device, trtol 7) is taken at the same 6.76 ps step, so with
`xtrtol=7` the whole deck's held ring and its curve are timed alike (ring_vs_curve_pct at tt:
+0.049 and +0.059% in the runs before, -0.021% and -0.022% in the runs with it).

## The followers' coupling and the divider's start (W8, ss_hot's bench error)

Scratch whole decks with no reference, P = 0 (divide by 16), the ring level and bias cell held
as `ring_op` held them (A) and with the followers' emitters, their AC-coupled outputs
(CKP/CKN, DP*/DN*) and every HBT's self-heating node also held at the operating point (B):

| corner | cell 1's clock common mode, 4 / 20 / 52 ns | first divided edge | counts |
|---|---|---|---|
| tt, A | 0.660 / 0.708 / 0.777 V (VCM 0.848) | 39.3 ns | 13, then 16 |
| tt, B | 0.851 / 0.849 / 0.849 V | 4.1 ns | 16 from the first |
| ss_hot, A | 0.639 / 0.673 / 0.732 V (VCM 0.815) | none in 80 ns | - |
| ss_hot, B | 0.815 / 0.815 / 0.815 V | 1.2 ns | 19, then 16 from 7.5 ns |

The followers' outputs are AC-coupled to VCM through an rppd and the divider's gate load; from
`uic` their coupling capacitor starts with no charge and the clock's common mode climbs for
tens of ns. That was the divider's late start (notes/loop-sshot-div-edge.md) and 45% of run
2's points. `RING_HOLD` now takes those nodes (117 held, was 85). With them the held ring moved
-0.012% from 20 to 52 ns at tt (-0.035% without the thermal nodes from 8 to 20 ns) and the
whole deck's reference can start at 20 ns instead of 70.

## The lock judge's frequency window

In a locked loop the ring's phase at each reference edge carries the loop's answer to the
last few cycles' charge, which follows D: in the behavioural loop at tt (Icp 106.6 uA) it
swings +-45 milli-periods with D's five-cycle period, and a 16-cycle window of the ring's
mean frequency read -97 to +122 ppm from where the window fell alone. The judge's 100 ppm
was mostly that. The tt judge now times the ring over the fewest cycles, 16 or more, whose
two end edges have the same D within 0.02 ring periods (the mirror's D: 20 cycles at N =
29.6; `freq_window`); the running-mean criterion keeps its 16 cycles. Run 1 is judged over
its last 32 cycles at the mean ratio, before the modulator's five periods.
