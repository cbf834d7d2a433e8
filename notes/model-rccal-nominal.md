# model: with the drawn rccal, RC calibration picks the top code at tt

Failure: bench model at tt with rccal, vtmon and pmon from their drawn cells (hand run,
2026-12-21; the schematic netlists of 02:48 UTC plus rccal, vtmon and pmon netlisted from
their schematics at 04:16 UTC): RCODE = 1111 at all three carriers, R1 C1 = 9.0 kOhm x
46.8 pF = 421 ns instead of 270 ns, and step_err_ps = 78.03 (bandwidth 4.02 to 4.29 MHz,
peaking 1.00 dB). The same run with the monitors from the plan: RCODE 1000, 18.99 ps.

Cause: the drawn replica trips after R_rep C_rep ln 4 = R1 C1 at the same code, 275.7 ns at
code 1000 and tt (bench monitors' rccal_trips, in this run), about 28 REF cycles, while
rtl/rc_cal.sv's table is built for RC_NOM = 48 REF cycles (0.48 us). It reads the short trip
as a fast RC and asks for (9 + 2 code) = 25 x 48 / 26.5 = 45, beyond the bank: code 1111.

Fix (not made here: rtl/ and the rccal cell are other blocks' files): make the two agree,
RC_NOM = 27 (270 ns) in rc_cal, or a replica that trips at 480 ns at code 1000; the model's
own rccal stand-in (model/fit.py monitors(), used while the cell is absent) assumed the
latter, as rc_cal's comment says.
