# model: a phase step calibrated cold and stepped hot (design review case 3)

Run: `make model-cal-step` (bench/model.py --cal-step ss_cold ss_hot), by hand, schematic
netlists of 02:48 UTC, 2026-12-21. rccal's replica is timed with ss_cold's R1 C1 (trip
0.4772 us, code 1000); the loop, its fit and the logic run at ss_hot, and rc_cal's timing
while locked sees the same cold trip time, so RCODE stays at 1000 where ss_hot's own code is
0011.

Result: R1 C1 = 442.2 ns (1.64 x the 270 ns aimed at), TRIM 0010, bandwidth 3.456 MHz,
peaking 1.281 dB; cal_step_err_ps = 98.21 (16 steps, no slip, no search), against 15.66 ps
at ss_hot calibrated at ss_hot.

So a calibration that is not repeated as the chip warms leaves five times the row's 20 ps:
the rule of case 3 (the replica timed again while locked, RCODE one code at a time) is
needed. This run does not model that tracking with a warming replica: the replica's trip is
held at its cold value, which is the fault the case describes, not the fix.
