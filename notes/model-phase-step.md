# model: the phase step leaves 16 to 28 ps at 1.5 us (row phase_step: 20 ps)

Runs: bench/model.py by hand at each corner (schematic netlists of 02:48 UTC, 2026-12-21):
16 steps of 0.9 period, alternately earlier and later, 4 us apart from 14 us, AUTO on,
spreading off; no slip and no search at any corner.

| corner | step_err_ps | bandwidth at 2.960 GHz | blind time |
|---|---|---|---|
| tt | 19.03 | 4.32 MHz | 220 ps |
| ss_hot | 15.66 | 3.49 MHz | 300 ps |
| ff_cold | 21.71 | 5.01 MHz | 100 ps |
| ss_cold | 27.74 | 3.83 MHz | 300 ps |
| ff_hot | 23.78 | 5.12 MHz | 120 ps |

Failure: phase_step at ff_cold, ss_cold and ff_hot; tt within 1 ps of the limit.

What the error is (ss_cold, the first two steps, the 32-cycle mean less its pre-step mean):
-817, -248, -72, -17, -2 ps at 0.5, 1.0, 1.25, 1.5, 1.75 us after the earlier-going step,
and +997, +81, +27, +5, +5 ps after the later-going one. It is the end of the large-signal
recovery itself, not a slow tail: VT swings to the pump's limits (about 0.06 V and 1.03 V at
tt) and the ring slews; the earlier-going step, which drives VT up into the smaller
headroom, is the slower one.

Attempt 1 (a what-if, not the bench): at ss_cold the trim for 4.56 MHz (TRIM 1001 written
to the table through APB before CTRL, the same fit) gives 26.20 ps: the bandwidth is not the
cause there.

Cause, as far as read: the 0.9-period step is slewing-limited (design review R4), and at
1.5 us the recovery has not ended at any corner with less than about 4 MHz of bandwidth and
the present headroom. Not fixed; the row stays unmet with these figures. Routes for the
owners of the pump and filter: more VT headroom above the locked point (the locked VT sits at
0.62 to 0.70 V against a pump that holds to about 1.0 V), or a higher zero (smaller R1 C1 at
the same bandwidth).
