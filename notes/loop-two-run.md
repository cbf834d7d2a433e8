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
