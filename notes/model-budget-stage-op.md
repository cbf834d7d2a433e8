# budget: the stage noise deck's operating point at ff_hot ("Dynamic gmin stepping failed")

Failure: bench model at ff_hot (build/work/model/ff_hot, netlists of 02:48) stopped in
model/budget.py with "budget_stage: Dynamic gmin stepping failed", and with it every row of
the bench at that corner. The budget's earlier hand runs at ff_hot (band 9, VT 0.6 V, the
plan's loop) had passed.

Where: the stage noise deck (`stage_noise_deck`: one vco_cell and its ef with the inputs and
outputs held at the ring's waveform), at the fitted loop's band 10, VT 0.702 V and the bias
cell's IT_RING 0.827 V. At its first bias point (inputs 1.427 and 1.177 V: the pair fully
switched, 2.44 mA in one HBT, whose self-heating node reads 22 K) ngspice's plain Newton
from the zero start did not converge, the dynamic gmin stepping run after it failed, and
true gmin stepping then converged; the same happened to that point's two noise analyses. The
other 31 operating points took dynamic gmin stepping after a failed Newton and converged.
bench/spicelib.py's run() treats the "failed" line as an error, as it should: whether a
fallback found the point is not checked there. The deck reran by hand gives the same (log
with "The temperature limiting function received NaN", from the kit's HBT).

Cause: a convergence path, not the circuit. In the earlier runs' stage decks the plain
Newton from zero failed at every operating point at ss_hot, ff_cold, ss_cold and ff_hot (34 of
34 each; none at tt), and the dynamic gmin stepping that followed found the point, except at
ff_hot's first bias point (the pair at 125 C driven 250 mV off balance), where it failed too. With `.option noopiter` (the dynamic gmin stepping begun from the start, no plain
Newton first) all 34 operating points of that deck converge with no failed step. Node sets on
the tail, the followers' emitters or the HBTs' thermal nodes did not make the plain Newton
converge (tried by hand on the deck).

Fix: `.option noopiter` in the stage deck only (model/budget.py). Checked by hand: the five
corners' stage decks of the earlier model runs (tt, ss_hot, ff_cold, ss_cold from
build/work/model/CORNER/budget; ff_hot as above) run with and without the option give the same
operating points (tail currents to every printed digit) and the same noise groups the budget
reads (ring devices into the output, tail device into the common-mode output) within a
relative 2e-6 at tt and 3e-14 at the others. A failure of any stepping still stops the deck
(tests/test_budget.py, StageDeck).

Not changed: the pump deck and both ring transients at the hot corners (ss_hot, ff_hot) also
needed dynamic gmin stepping after a failed plain Newton (logged in the earlier runs), and it
converged there; they keep ngspice's default path until a run shows otherwise.

After the fix, bench model at ff_hot by hand (netlists of 04:35, one ngspice at a time,
build/work/budget2/ff_hot_pre) ran through: rj_ps 13.615, every budget deck with no failed
step (notes/model-budget.md). With those netlists the bias cell puts IT_RING at 0.682 V, not
0.827 V, and the stage deck without the option converged as well, so that run alone does not
show the fix; the failed run's deck above does.

## Second failure: ss_hot with a weak pump (the deliberate test bug lpf_rrep_double)

Failure: the sign-off's fault run of the deliberate test bug lpf_rrep_double (the pump's
reference resistor drawn at twice its length, so Icp is halved) stopped bench model at ss_hot
in the budget with "budget_stage: ngspice said: Warning: Dynamic gmin stepping failed", so
row bw_low gave no value there and the fault check failed (the CI of 1763d65). The bench had
already printed bw_min_mhz 2.212 (the fault caught, had the bench run to its end).

Where: the stage deck at that run's locked point (VT 0.606 V, IT_RING 0.711 V), `.option
noopiter` in place: one bias point's two noise analyses took dynamic gmin stepping, which
failed ("The temperature limiting function received NaN", from the kit's HBT), and true gmin
stepping then completed, for each of the two; the other 32 operating points converged by
dynamic gmin stepping (the deck's log: build/sim-F-model-ss_hot, a hand run of the fault's copy
through `signoff sim ... model --corner ss_hot`).

Cause: the same convergence path as above; true gmin stepping reached the DC solution.

Fix (model/budget.py `run_deck`, `gmin_fallbacks`): every budget deck lets a "Dynamic gmin
stepping failed" line through only when, among ngspice's gmin lines, "Starting true gmin
stepping" and "True gmin stepping completed" follow it; the bench prints how many points came
that way. Any other stepping failure (true gmin, source stepping, an iteration limit) still
stops the deck (tests/test_budget.py, StageDeck).
