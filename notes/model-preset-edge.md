# model: cold starts stalled in ngspice's time stepping once PRESET held VT still

Failure: bench model with cp_core turning the pump off during PRESET (hand runs on the
schematic netlists of 20:25 UTC, 2026-12-22) ran most of its twelve cold starts a corner in 3
to 15 CPU s each, but five (ff_cold 2.815 GHz at DIV phases 0.25 and 0.75, tt 2.815 GHz at
0.25 and 0.50, ss_hot 2.960 GHz at 0) were still running after 6 to 9 CPU minutes. On the
earlier cp_core, whose pump keeps running in the search, none of 156 cold starts stalled.

Where: each deck, cut short, ran to a REF edge in about a second and did not get past it in
20 s (tt at 0.25: 4.471 us, where the search ends; tt at 0.50: 3.601 us, a trial's band
change; ff_cold at 0.75: 4.351 us, the search's end). Stepped in ngspice by hand, the tt deck
at 0.25 took its points at 4.471001000, 4.471001100, 4.471001300, 4.471001700 us, 1 ps after
the REF edge, where the logic's outputs and the detector's UP change; left to itself it printed
its time point as 4.47100 us for minutes. The cause inside ngspice's time stepping and the
co-simulation was not found. With the pump off in the search VT is held still; in the earlier
runs the pump's pulses kept it moving.

Attempts that did not hold:
1. PRESET into the pump's expression through an RC of 1 ns: the ff_cold deck ran, the tt deck
   at 0.50 still stalled. Withdrawn.
2. The pump's tables with PRESET on, where PRESET turns the pump off, are the sweep's noise
   (1e-10 A, changing sign point to point); with them set to zero the two decks above ran, but
   three other cold starts stalled in the next runs. The zeroing stays (model/fit.py
   `resolved`: the model carries no sweep noise), not as the fix.
3. The logic's band and code outputs into the analog side with 10 ps edges in place of 1 ps:
   the four stalled decks then ran, but two other cold starts stalled in the next runs.
   Withdrawn.
4. The step bound: the same tt deck stalled with a 0.5 ns bound and ran with 1 and 1.9 ns.

What VT's stillness has to do with it: the same two decks of the tt and ss_hot runs with the
pump left running in the search (VT rippling as on the earlier cell) ran through.

Test set: the thirteen behavioural decks of each corner (twelve cold starts and the step run),
written from the fits of the hand runs above: with the logic's outputs 1 ps after their input
edges, 7 of the 65 stalled (5 at tt, 2 at ss_hot, over 90 s each where the others took at most
20 s); with 10 ps, none (at most 20 s); with 1 ps and a 1 ns step bound, none.

Fix, first part (model/deck.py `D_COSIM`): d_cosim's delay, the time from an input edge to
the logic's outputs, is 10 ps in place of 1 ps (every other XSPICE delay stays 1 ps). The ratio
word then reaches the divider 10 ps after DIV, far inside the 0.2 to 3 ns window the divider
is proved for.

It did not hold alone: in the CI of c03ea82 a cold start of the planted fault lpf_rrep_double's
copy (tt, 2.990 GHz, phase 0.50) stalled again and its bench failed on the 600 s limit, so the
fault went uncaught. On the test set above, 1 ps with a 1.5 ns step bound stalled 3 of 65.

Fix, second part (bench/spicelib.py `run` with `stall`, bench/model.py logic_run): ngspice's
own progress line (the simulated time to five digits, printed every 0.25 s of its CPU) is
read as the run goes; a behavioural run whose simulated time stands still for 60 s is stopped.
A first form of it ran such a run again with a largest step of 1.5 ns, then 1 ns: in the CI of
96f63e8 the fault copy's cold start above (tt, 2.960 and 2.990 GHz, phase 0.50) stalled at
4.301 us at all three steps and the fault went uncaught again. There a DIV edge falls about
2 ps after a REF edge (4.301000 us) with VT held still; the same deck stalled with d_cosim's
delay at 1, 3, 10 and 30 ps, and ran through in under 2 s with the divided clock's start phase
moved by -0.001, +0.001, +0.002 or +0.01 cycle (DIV's edges 5 to 50 ps away). So the rerun now
moves the start phase by +0.001 cycle, and then by -0.001 cycle with a largest step of 1.5 ns;
the bench prints each rerun, and a run that stalls at all three fails the bench. The phase is
one of the four arbitrary start phases of the sweep, moved by a thousandth of a cycle.
tests/test_model.py StallWatch checks the watch on stand-in programs.
