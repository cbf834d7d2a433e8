# loop: the two-run path at the corners other than tt

Bench loop away from tt (row corner_lock; design review V4). One whole transistor run from a
settled state to lock would take well over 30 minutes there (at ss_hot the whole deck takes
about 30 ms a time point under CI-like load, against 14.6 at tt), so the bench runs:

1. **settle**: the detector, pump, filter and bias on transistors (spice/cp.spice, the bias
   cell), the ring a phase integrator on the curve f(VT) that step 1 of the bench measures at
   the corner (bench osc's `measure`), the divider a function of that phase at the mean ratio.
   No carrier-rate waveform: its time points follow the detector's events (about 14,000 in
   1 us). Judged like the tt run on its last 32 cycles, with the ring's frequency read from
   its phase state. It hands on the filter's three voltages and its edge error.
2. **cycles_t**: the whole transistor deck, the filter and the pump's gate held at the
   handed state (not moved by any frequency correction) until 0.5 ns before the reference
   train, which starts T_REF less the handed error after the first divided edge after
   105 ns (the deck captures that edge's time itself; there is no second pre-run). Eleven
   reference cycles.
3. **cycles_b**: run 1's deck from the same filter voltages and the same first edge error,
   the divided edges at the ring's phase crossing the cumulative counts of run 2's own ratio
   sequence (P_IN read at each divided edge of run 2).

Judge: run 1 settled; every cycle of run 2 has its ratio's count of ring periods; every
cycle whose error is over 20 ps from the detector's zero-charge offset has a net charge
(sum C dV over C1, C2, C3 at the held code, 0.3 ns before each pair of edges) of that sign;
the ring's mean frequency over the ten cycles agrees within 0.5% and the net charge per cycle
within 20% rms. Tests: tests/test_loop.py (TwoRunPath).

## First runs (ss_hot, schematic of the committed cells, hand runs in a clean checkout)

| run | what | result |
|---|---|---|
| A (with a second pre-run, 2026-12-21) | settle 33,697 points at 4.6 ms; cycles_t 43,106 points at 30.5 ms (1312 s), pre-run B 664 s | settle locked (-9.7 ppm, 4.7 ps); counts 0 errors; signs 1 wrong of 9; ring +1.15%; charge 357% rms; locked 0; 2372 s |
| B (the train started by the deck itself, no second pre-run; settle 1 us at 100 ps steps) | settle 14,266 points at 7.8 ms (111 s); cycles_t ~45,800 points at 30.5 ms (1397 s); cycles_b 2,064 points (15 s) | settle locked (-4.0 ppm, 1.3 ps); first error 537 ps in run 2, 539 ps in run 3; counts 0 errors; signs 1 wrong of 10; ring +1.13%; charge 503% rms; locked 0; 1792 s, 1767 CPU s |

Run B's ring, timed in 10 ns windows with VT held: 2.973 GHz at 50 ns, 3.003 at 80, 3.007 at
100, 3.008 at 110 ns (still rising ~0.03% a window), then pulled down by the loop from the
release to 2.961 GHz at 220 ns. The start-up drift at 80 to 110 ns (+0.18%) is why the
reference still starts after 105 ns. Both runs were made while other benches kept 6 to 8 of
the 8 cores busy.

The ring of the whole deck, held at the settled VT (0.6394 V), ran at 3.0071 GHz (pre-run B,
90 to 125 ns), 1.6% above bench osc's curve at that VT, and 1.15% above it over the ten
cycles: the path catches what it was built to catch, a behavioural ring that is not the
deck's ring. Cause: bench osc's deck differs from the whole deck at the ring (an ideal
tail reference and a capacitor for the output buffer's input in that cut; the swap sequence
saw the same 1.1% at tt, notes/loop-swaps.md). Fix: bench osc's ring carries the bias cell
and its real loads (T1); measured again after that change.

## A start from the operating point (tried, not kept)

To cut the 105 ns of start-up that run 2 spends before its reference train, the deck was
started from its DC operating point (supplies and codes as DC sources, no `uic`, the ring
kicked at 0.5 ns): ngspice's operating point failed ("timestep too small; trouble with
xtop.xring.xs0.xq1", the VBIC temperature limiter fed NaN) at tt. The start stays at uic
from zero with the supplies ramped.

## In the CI of 7b2ba50 (the cells of that commit: the ring with the bias cell in bench osc's deck)

| corner | ring held against the fit | run 1 | run 2 (cycles_t) | runs 2 and 3 | locked | bench CPU |
|---|---|---|---|---|---|---|
| ss_hot | +0.03% | locked (-31 ppm, 2.0 ps) | 35,986 points at 26.5 ms; counts right; 1 wrong sign of 9 | ring +0.20%, charge 83.6% rms (q_rms 13.4 fC) | 0 | 1214 s |
| ff_cold | -0.60% | locked (-58 ppm, 5.4 ps) | 53,227 points at 35.0 ms; counts right; signs right | ring -0.21%, charge 90.0% rms (q_rms 29.9 fC) | 0 | 2151 s |
| ss_cold | - | not run: step 1 picked band 3, whose curve tops out at 2.95995 GHz at VT 0.95 V (bench error) | - | - | error | 93 s |
| ff_hot | - | locked (-7 ppm, 5.1 ps) | no divided edge after 105 ns: the divider stalls (its 3.0 GHz drive stalls the same way in bench div, notes/div-converter.md) | - | error | 1377 s |

What the runs show:
- The ring's fit now follows the whole deck's ring (bench osc's deck carries the bias cell and
  the divider's gate load): within 0.03% at ss_hot and 0.6% at ff_cold with VT held, and
  within 0.21% over the ten cycles at both, inside V4's 0.5%.
- The charge per cycle does not agree within 20%. With the MASH moving each edge by up to a
  ring period, a 0.2% difference in the ring's frequency moves the edges by ~20 ps a cycle,
  ~200 ps by the tenth, as much as the charge's own spread: the 20% on the charge asks for
  the ring to agree within a few hundredths of a percent over the ten cycles. Not analysed
  further: which part of the 0.2% is the ring's start-up drift (still rising ~0.03% a
  10 ns window at 110 ns in run B above) and which the fit.
- ss_cold: the band is picked at VT 0.6 V by a binary search, and at ss_cold Kv collapses
  above 0.6 V (notes/ring-overlap-sscold.md); step 1 is to pick the band whose curve holds
  the carrier inside the window, as the logic's search and recentring do.
- Cost: 20 to 36 CPU minutes a corner under CI's load, against the plan's 15.

## Runs 2 and 3 cycle by cycle (ss_hot, hand runs on a frozen copy of a86730e's netlists)

Run 2 and run 3 were repeated with UP and DN saved (scratch scripts calling the bench's own
functions, 2026-12-21): charge agreement 83.6% rms, q_rms 13.4 fC, ring +0.20%, as in the CI.
The detector and pump answer alike in both runs (DN the reset pulse, 224 to 238 ps in both; each
cycle's charge follows its own UP less DN); shifting the pairing by a cycle makes it worse
(136% and 89%). The edge errors part by ~20 ps a cycle (11 ps at cycle 0, 276 ps at cycle 8):
run 2's ring ran from +0.17% to +0.40% above the curve over the ten cycles and was still
rising, a start-up drift of the whole deck's ring (notes/loop-start-ring.md). Near lock the
charge of a cycle is Icp times the edge error less the offset's share, so 200 ps of edge is
17 fC at ss_hot's 84 uA: the charge within 20% asks for the two runs' edges within ~30 ps rms,
the ring within ~0.05% over the ten cycles.

Changes (bench/loop.py): the ring level's slow nodes held at their operating point through the
supplies' ramp (`ring_op`); the curve of runs 1 and 3 measured with the level's loads on P0/N0
(`level_curve`); C_VT and the level's route on VTR in runs 1 and 3 and in every run's charge;
the reference after the first divided edge after 70 ns (was 105).

Band choice (ss_cold): `ring_curve` keeps the binary search at 0.6 V and then picks, of the two
bands either side (and their neighbours if neither does), the one whose f at VT 0.40 and 0.80 V
brackets the carrier; at ss_cold (frozen netlists) band 3 (2.920 GHz at 0.6 V) is refused and
band 2 picked (3.042 GHz at 0.6 V; the carrier at VT ~0.49 V).

Runs with these changes (hand runs, frozen netlists, machine load 7 to 10):

| corner | bench | ring held against the curve | run 2 | runs 2 and 3 | locked | cpu_s |
|---|---|---|---|---|---|---|
| ss_hot | hold, train after 30 ns, bench osc's curve, C_VT | -0.78% | 24,951 points at 50.8 ms; 2 cycles miscounted (the divider's start) | ring +0.59%, charge 151% | 0 | 1200 |
| ss_cold | as the line above; band 2 picked | -0.71% | 35,208 points at 54.7 ms; counts and signs right | ring -0.39%, charge 112% (q_rms 28.0 fC) | 0 | 1874 |
| ss_hot | hold, train after 70 ns, `level_curve`, C_VT (the bench as it now stands) | +0.002% | 30,882 points at 40.6 ms; counts right; 1 wrong sign of 9 | ring +0.026%, charge 91.5% (q_rms 8.8 fC) | 0 | 1833 |

(cpu_s without steps 1 and 2 except in the last line, where `level_curve` is 6 CPU minutes.)

With the ring matched (+0.026% over the ten cycles, was +0.20%) the charge still differs.
Cycle by cycle (last line): run 2's first cycle carries +12.5 fC against run 3's -10.0 fC at
nearly the same edge error (334 and 348 ps), ~25 fC more than run 2's own later cycles at that
error give; the runs' first cycles in the bench as committed show the same (+0.4 against -11.4
fC at 326 and 337 ps). VTR then differs by 6.6 mV at the next sample, and the edges part by 50
to 90 ps over the later cycles. Run 3 started 50 ns later after its start (as late as run 2's
train) gives the same first-cycle charge (-9.0 fC): it is not the age of run 3's pump. Not
found: what puts the extra charge into run 2's first cycle (the whole deck's hold release, the
shared bias cell, the detector's state after the divider's long DN before the clearing edge).
corner_lock stays unmet at ss_hot and ss_cold; ff_cold and ff_hot were not run with these
changes.

## The pump's history, the local curve and the cost (hand runs, 2026-12-21, this tree)

The charge disagreement was the pump's history before the train: each deck left divided
edges unanswered, DN stayed on with the UP current in DUMP alone, and the dump buffer met the
train tens of mV off VT, which put extra charge into the first cycle, more the longer DN had
been left on (37 ns in run 2, 11 in run 3): notes/loop-pump-history.md. Every deck now meets
every divided edge before its train with a lone reference edge 1 ns later.

Cost cuts: the ring's curve at four VTs about the carrier (curve_vts, was eight across the
window, each point's run 24 ns, was 26), the behavioural loop started at the carrier's VT,
run 1 0.7 us (the 70 cycles its judge needs, was 1 us), no pre-run A with the trigger (the
deck meets the power-up edge itself).

| ss_hot run | curve vs held ring | run 1 | run 2 (cycles_t) | runs 2 and 3 | locked | cpu_s |
|---|---|---|---|---|---|---|
| local curve, run 1 0.7 us (build/work/step/ss_hot) | -0.008% | locked (-10.0 ppm, 2.2 ps), 11,610 points | 30,836 points, 1279 s analysis time; counts right, 0 of 9 signs wrong | ring +0.069%, charge 77.6% | 0 | 1264 |
| and the clearing edges (build/work/step2/ss_hot) | -0.005% | locked (+5.4 ppm, 1.4 ps), 11,745 points | 30,900 points, 916 s; counts right, 0 of 10 signs wrong | ring +0.013%, charge 13.1% (q_rms 9.90 fC) | 1 | 1176 |

Both with the machine at a load of 9 to 10 (8 cores). The second run's steps by wall clock:
band search 74 s, level_curve 122 s, the pump's decks 22 s, behavioural loop and ring_op 5 s,
run 1 104 s, run 2 919 s, run 3 15 s. Run 2 is three quarters of the bench; its start (the
first divided edge at 44.2 ns at ss_hot, right periods from 69.7 ns, the train at ~89 ns) is
~45% of its points: the divider's late start, not the bench's hold, sets T_REF_MIN. The aim of
12 CPU minutes a corner is not met at this load (19.6); ss_cold, ff_hot and ff_cold were not
run with these changes.

## Since: a locked start, a counted train (design review W3)

Run 1 now ends on the modulator's own periods from reset and hands on its state at the
counted train's compared edge; run 2's train is placed from a counted modulator state and
gives the pump two edges into the held filter before the compared cycles; run 3 takes run 2's
DIV edge shape; the charge's sign is judged against run 3's own zero. The first cycle's
extra ~22 fC is gone (ss_hot: +0.03 fC in run 2 against +0.73 fC in run 3 at 563 ps).
notes/loop-counted-train.md (the train), notes/loop-corner-lock.md (the runs at the four
corners).
