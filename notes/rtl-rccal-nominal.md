# rtl: rc_cal's nominal was not the drawn replica's, and one REF cycle was too coarse

Block: rc_cal (`rtl/rc_cal.sv`), with the falling-edge synchroniser in `rtl/sculpt_logic.sv`.

Failure: rc_cal assumed the replica trips 48 REF cycles (0.48 us) after START at code 1000
with R1 C1 at its 270 ns. The drawn rccal (its schematic, bench monitors) trips after
R_rep C_rep ln 4 = 1.017 to 1.020 x the filter's R1 C1 at the same code over the five corners:
275.7 ns at tt, 27.6 REF cycles. rc_cal read that as an RC 0.57 x nominal and asked for
(9 + 2 code) = 25 x 48 / 26.1 = 46, beyond the bank: RCODE 1111 at tt (bench model with the
drawn monitors, notes/model-rccal-nominal.md: R1 C1 421 ns instead of 270 ns).

Cause: the nominal was the plan's replica (charged by VMID / R to VMID), which the drawn cell
replaced (a step from VDD through R_rep to 3/4 VDD, notes/rccal-comparator.md).

Fix:
- RC_NOM_C = 2750 hundredths of a REF cycle: 1.0185 x 270 ns = 275.0 ns, the middle of the
  drawn replica's 1.017 to 1.020 over the corners. The table is unchanged in form: code k is
  counted when 4T (2k + 8) <= RC_NOM_C, with T the trip time in quarter cycles.
- Resolution: with the trip counted in whole REF cycles (T = n - 1.5, +-0.5 cycle) the
  timing alone is +-1.8% at 27.5 cycles, and with the bank's half step (4% at code 1000:
  C1 = (9 + 2 code) x 1.2 pF) R1 C1 could land 5.8% off. Timing the same trip again does not
  help: START leaves on a REF edge, so every trip falls at the same phase of REF. So TRIP also
  passes a two-flop synchroniser on REF's falling edge, and rc_cal reads it one cycle before
  the rising-edge path reports the trip: high means the trip fell in the first half of its
  cycle. T is then taken as n - 1.75 or n - 1.25 (+-1/4 cycle, 0.9% at nominal).
- model/fit.py's stand-in for rccal (used only when the cell is not in the netlist) and bench
  model's `--cal-step` replica time follow the drawn cell: 1.0185 x R1 C1(1000).

Checks (bench rtl, its behavioural analog with the replica at the drawn cell's tt figure,
275.68 ns x R C): the eight R C points of 0.61 to 1.64 x within +-5%; R C in 1% steps over
0.62 to 1.22 x (where the bank's half step is within 4%) all within +-5%, worst 4.9% at
1.14 x; over 0.61 to 1.64 x in 1% steps every code the bank's nearest for an R C within the
timing's resolution. The first form of that last check allowed 0.9% on |R1 C1 / 270 ns - 1|
against the nearest code's and failed at 0.69, 0.73 and 1.38 x: a quarter cycle is 0.9% of
the nominal trip only, 1.3% of the 19-cycle trip at 0.69 x, and the model's trip is 0.25%
above rc_cal's nominal; the check now states the resolution itself (a quarter cycle of the
trip, plus that 0.25%) and passes at all 104 points.

Open: below R C 0.62 x and above 1.22 x the bank's own step (C1 from 15 to 39 units of
1.2 pF) is wider than +-5% near its ends (code 3: +-6.7%); that is the filter's bank, not the
timing. At ff_cold the bank's top code (1111) is short of 270 ns (258.8 ns, bench model's
fit).
