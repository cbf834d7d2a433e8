# osc: the ring's start from its operating point is slower at ss (bench osc's settled check)

Symptom: with bench osc timing each point after 3 rising crossings (a 2-cycle check window
against a 3-cycle timing window, 0.2%), the windows differed by up to 0.04% at tt, 0.14% at
ss_cold, 0.29% at ss 125 C (the drift deck at ss_cold) and 0.97% at ss_hot (band 15): the
bench failed "not settled" at ss_cold and ss_hot (hand runs, schematic, 2026-12-21).

Probe (build/work/ringdiv/settle, ss_hot, band 15, VT 0.6 V, 30 ns from the operating point,
the bench's own deck frame): the period over cycles 3, 6, 10, 20, 40 gave 1.7637, 1.7626,
1.7623, 1.7618, 1.7615 GHz. The bench's third rising crossing falls ~1.3 periods after the
kick at ss (the kick's own crossings), so its windows began inside the start-up. With the
first 5 crossings skipped the two windows agree to 0.015% and the timing window gives
1.7626 GHz (0.06% above the value at 40 cycles). A 20 pF stand-in on IT_RING (the tails'
bias line) removed the remaining 0.1% drift over 40 cycles (1.7616 GHz from cycle 6):
the tails' 2f ripple shifts the unit diode's gate, which settles in a few ns. Not adopted:
the drift is under the figures' resolution that the rows need.

Fix: bench osc skips SETTLE = 5 rising crossings (was 3), at ~20% more time points a point.

Later: bench osc times its points in runs of neighbouring bands (notes/ring-osc-cpu.md);
SETTLE = 5 still applies to each run's first band, from the operating point and the kick.
