# loop: the pump's history before the train put extra charge into the first cycle

Bench: bench/loop.py, the two-run path (row corner_lock). Runs: bench loop at ss_hot by hand
(2026-12-21, schematic, the cells of this tree; the machine at a load of 9 to 10), and two
copies of its run 3 deck with the pump's nodes saved.

## Symptom

Runs 2 (whole deck) and 3 (ring and divider behavioural) disagreed on the net charge per
cycle by 77.6% rms (limit 20%; q_rms 9.8 fC), with the ring within 0.069% and every count and
sign right. Cycle by cycle, almost all of it is the first cycle: run 2 put 34.1 fC into the
filter, run 3 12.1 fC, at first edge errors of 695 and 677 ps (18 ps is 1.5 fC at 84 uA).
Cycles 1 to 9 differ by 1 to 6 fC, in step with their edge errors, which part by 30 to 100
ps after the first cycle's extra charge moves VTR. In every later cycle VT dips 8 to 9 mV
0.3 ns after the reference edge in both runs (the switches' kick); in run 2's first cycle it
rises 3 mV there instead, and reaches 63 mV at 1 ns against run 3's 45 mV.

## Cause

Before the train each deck left divided edges unanswered: a divided edge sets DN, and with no
reference edge DN stays on, the UP current steered into DUMP alone. Run 2's deck left DN on
from the divider's first edge (44.2 ns at ss_hot) to the clearing edge 1 ns after its
captured edge (80.9 ns), 37 ns; run 3's from 22.5 to 33.5 ns, 11 ns. The pump's dump buffer
recovers from that one-sided load over tens of ns. Run 3's deck with DUMP and IUP saved, 0.1
ns before the first train edge: DUMP 26 mV above VT and IUP at 0.679 V, against -8.7 mV and
0.651 V before cycle 3. With the first divided edge moved to 5.5 ns (DN on for 28 ns): DUMP
58 mV above VT, IUP 0.704 V, and the first cycle's charge 17.0 fC (12.1 with 11 ns). The UP
source's node, parked at DUMP, shares its extra charge into VT when UP switches on; the
longer the deck's idle DN, the more. The first cycle's charge measured the deck's own start,
not the loop.

## Fix

Every deck meets every divided edge before its train with a lone reference edge 1 ns later
(0.5 ns wide): run 2's deck by a 1 ns and a 0.5 ns digital delay of its own divided edge
(top_deck), runs 1 and 3 at the four divided edges their phase puts at 2.5 to 32.5 ns
(N_PRE_DIVS). The pump then reaches the train from the same periodic 1 ns DN pulses in all
three runs, and pre-run A (the power-up edge's clearing) is no longer needed with the trigger.
The tt step run uses the same deck, so its first cycle is not given the extra charge either.

## Result (bench loop at ss_hot by hand, 2026-12-21, schematic, this tree)

| run | first cycle q, runs 2 / 3 | charge agreement | ring | counts, signs | locked | cpu_s |
|---|---|---|---|---|---|---|
| before (build/work/step/ss_hot) | 34.1 / 12.1 fC | 77.6% (q_rms 9.77 fC) | +0.069% | right, 0 of 9 wrong | 0 | 1264 |
| with the fix (build/work/step2/ss_hot) | 8.2 / 7.1 fC | 13.1% (q_rms 9.90 fC) | +0.013% | right, 0 of 10 wrong | 1 | 1176 |

With the fix the ten cycles' charges agree within 0.1 to 2.7 fC and the edge errors within 9
to 68 ps. At tt (the step run, build/work/step2/tt against build/work/step/tt) the
transistor run's edge error in cycles 1 to 5 after the step came within 1 to 18 ps of the
behavioural loop's, from 25 to 69 ps (notes/loop-step-run.md). ss_cold, ff_hot and ff_cold
have not been run with it.
