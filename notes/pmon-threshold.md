# pmon: the delay's first sizing, and its spread over corners

Block: pmon (xschem/pmon.sch). Bench: bench/monitors.py (`pmon_late`).

The cell: UP is sampled at REF delayed by an inverter, an RC ramp (PMOS, rppd RA, 50 fF
cap_cmim, cleared by an NMOS) and two inverters (flop FU); DN's own ramp, the same stage with
RB, is sampled at REF's edge (flop FD); LATE = NAND of the two flops' inverted outputs. The
bench drives UP rising 0.15 ns after REF's edge (an assumed detector delay) and DN as the
detector would, sweeps the width of UP or the lead of DN cycle by cycle, and reads LATE before
the next REF edge.

What was wrong: the first sizing, RA = RB = 70 um of rppd (w = 0.5u, ~36 kOhm), flagged UP
still high after 1.72 ns and DN after 1.91 ns at tt (hand run): 15% and 27% above the plan's
1.5 ns, and unequal, because FD samples DN's ramp at REF's edge while FU samples UP at the
delayed edge, so DN's threshold also carries UP's 0.15 ns offset and FD's setup time.

Fix: RA 61 um and RB 54 um: 1.515 ns (UP) and 1.535 ns (DN) at tt. Then B1, B2 (DN's
inverter) were made 1u / 0.5u, the size of U1, U3 on UP, so that the detector's UP and DN see
the same load from pmon, and A1, A2 with them (the REF line stays B's twin): 1.505 and
1.535 ns at tt.

Open: the threshold moves with the corner. Bench monitors, schematic, hand runs
`SIGNOFF_CORNER=<corner> python3 bench/monitors.py` (2026-12-21), in ns; flag = REF's edge to
LATE's rise, the worse of the two kinds; stuck = cycles read late of 4 with UP held high:

| corner | late_up_ns | late_dn_ns | flag_ns | stuck |
|---|---|---|---|---|
| tt | 1.505 | 1.535 | 1.803 | 4 |
| ss_hot | 1.965 | 1.975 | 2.330 | 4 |
| ff_cold | 1.145 | 1.175 | 1.400 | 4 |
| ss_cold | 2.095 | 2.135 | 2.485 | 4 |
| ff_hot | 1.175 | 1.195 | 1.419 | 4 |

A hand run at ss_cold with the resistor and capacitor corners set to typical (MOS at ss, -40
C, 1.14 V; before B1, B2 were resized) gave 1.815 / 1.875 ns against 2.115 / 2.145: about
half of ss_cold's +0.6 ns over tt comes from rppd and cap_cmim at their corner, half from the
MOS (inverter delays and thresholds, the ramp's PMOS).
The RC part follows the kit's resistor and capacitor corners and cannot be trimmed away in
this cell; the MOS part could be cut by a wider ramp PMOS and faster inverters (not tried).
In lock UP's pulse is the locked offset plus the detector's overlap, an estimate of 0.5 to
0.7 ns (the plan's 0.425 ns bleed offset; the detector's zero-charge offset is 0.53 ns at tt in
the README's loop run), under the fastest corner's 1.145 ns; a 0.9-period step's errors of
several ns are above the slowest corner's 2.135 ns. The flag is held from its update (1.40 to
2.49 ns after REF's edge) to the same point of the next cycle, so the logic reads it at the
next REF edge at every corner.

Not done: pmon driven by the real detector (the 0.15 ns REF-to-UP delay is assumed); the
flop's metastable window near the threshold. The detector's UPB and DNB get no matching load
from pmon: the level that places pmon must load them alike (design review V1).
