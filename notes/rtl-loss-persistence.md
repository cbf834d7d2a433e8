# rtl: a short loss sent the sequencer back to SEARCH (seq, lock_det)

The rule ("Design review: cases from the second review", case 1): a loss, a count error or
a drift flag sends the sequencer back to SEARCH only when it persists for longer than 2 us.

Failure: the first seq counted every REF cycle with LOCK low from LOCK's fall, and sent the
sequencer to SEARCH after T_LOSS = 256 cycles (2.56 us). A loss lasts until lock_det
declares lock again, which takes 128 clean cycles (1.28 us), so a burst of LATE flags of
only 1.5 us gave a search (bench rtl, case "loss of 1.5 us, no search", LATE forced high for
1.5 us while locked). The 0.9-period phase step (LATE for about 0.2 us in the model) passed,
but with only 1.28 us of margin.

Cause: the re-qualification time counted as loss.

Fix: lock_det gives `quiet` (no LATE flag and no bad count in the last 16 cycles); seq counts
a loss only over cycles that are not quiet, from LOCK's fall until LOCK returns. A burst
shorter than 2.56 us is ridden out; a held loss gives SEARCH 2.62 us after it began; a loss
whose LATE flags come and go (2 us on, 1 us off, as a slowly slipping loop gives) adds up to
T_LOSS and gives SEARCH 3.48 us after it began (bench rtl, cases "loss held" and
"intermittent loss"). A plain reset of the count on each quiet stretch would have missed
that last case: a loop slipping a cycle every ~3 us never re-qualifies, yet shows clean runs
of ~100 cycles.
