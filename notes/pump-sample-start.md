# detpump: a mismatch sample's charge deck started from ngspice's transient op

Block: the bench (bench/detpump.py), cells pfd, cp_sw, cp_core, lpf, bias; row
dead_zone_mismatch (ten fixed-seed samples at tt).

## The failure

In the CI of 7b2ba50, sample 2 of dead_zone_mismatch ended in a bench error: dead zone
undecided, charge noise 12.5 fC (the gate for the 5 ps grid is ~0.16 fC). Its charge deck's
operating point came from ngspice's transient op, and the deck's first cycles (a warm-up,
then three identical noise cycles) carried that much start-up charge.

## Cause

How the bench started each sample: each charge deck's transient solved its own operating point
with a hint for two nodes only (the detector's storage nodes SU and SD at VDD). Plain Newton
did not converge there even at tt without mismatch: the deck's log shows dynamic gmin stepping
at tt and in samples 1, 2 and 3 (hand runs before this change, the cells of 9f5a923). Where
gmin and source stepping both failed as well, ngspice ran its transient op (its default: 100 ns
steps for 10 us, with the deck's trapezoidal method) and the bench took that state as the
start, relying on the noise cycles to show a bad one. The end state of such a run is not a DC
solution: cp_core's reference loop alone needs 0.3 to 0.7 us to settle from cold (its OTA
slews PG over ~4 pF), and a slow node left moving at the transient's start puts its charge
into the first cycles. With the noise over every grid's gate, the dead zone was undecided.

Not reproduced on the present cells: with the bench as it was, the ten samples gave 0 ps
and each charge deck's operating point came from Newton or dynamic gmin stepping (table
below); no sample reached the transient op.

## Fix (in the bench)

- A cold start runs first in every run (main and sample): the charge decks' circuit, instance
  for instance, from every node at 0 with VDD, VCC, EN and the code inputs ramped in 1 ns,
  REF and DIV low, VT held at 0.6 V, for 3 us (its RREP must be settled over the last 20%, or
  pump_start_ns is not printed). Every node of its last time point but the integrator's and the
  detector's storage nodes becomes a `.nodeset` of both charge decks: Newton starts from the
  settled state, and the operating point is still solved.
- A charge deck whose operating point came from the transient op is now a bench error (the
  start is not sound), not a silent start; the blind and spur decks, and bench loop's call of
  the charge deck (no hint), keep the old acceptance of a finished transient op.
- Costs ~4 to 5 CPU s a run (the cold start's 3 us at steps of at most 10 ns).

## Result (hand runs, tt, schematic, each sample with the header signoff writes for it:
the kit's _mismatch sections and `.option seed=N`, N = 1 to 10, as `signoff sim`'s samples)

| sample | before: op | before: charge_noise_fc | after: op | after: charge_noise_fc | dead_zone_ps (both) |
|---|---|---|---|---|---|
| 1 | dynamic gmin stepping | 0.00574 | Newton | 0.00574 | 0 |
| 2 | dynamic gmin stepping | 0.00327 | Newton | 0.00328 | 0 |
| 3 | dynamic gmin stepping | 0.02071 | Newton | 0.02071 | 0 |
| 4 | Newton | 0.00385 | Newton | 0.00385 | 0 |
| 5 | Newton | 0.00354 | Newton | 0.00354 | 0 |
| 6 | Newton | 0.04277 | Newton | 0.04277 | 0 |
| 7 | Newton | 0.01091 | Newton | 0.01091 | 0 |
| 8 | Newton | 0.00398 | Newton | 0.00398 | 0 |
| 9 | Newton | 0.00336 | Newton | 0.00336 | 0 |
| 10 | Newton | 0.00320 | Newton | 0.00320 | 0 |

"Newton": the log names no stepping (plain Newton from the hints). The cold start of each
sample settled (pump_start_ns 359 to 384 ns, against 372 ns without mismatch). Forcing the
transient op on sample 2's charge deck as it was (Newton, gmin and source stepping switched
off) ended in ngspice's "Transient op failed, timestep too small", so the CI's 12.5 fC state
was not rebuilt here. icp_ua is unchanged in each sample; cpu_s 52 to 59 a sample before, 45 to
61 after (the machine ran other jobs throughout, load 11 to 13 on 8 cores). At tt without
mismatch every printed figure of the bench is unchanged to its six printed digits
(build/work/a1, against the run before the change, build/work/base).

Through signoff (`signoff sim signoff/sculptspread.toml detpump --corner tt -j 2`, the bench
after this change, 2026-12-21): row dead_zone_mismatch met on the schematic, ten values of
0 ps; charge_noise_fc 0.0032 to 0.0428 fC and icp_ua 127.2 to 131.5 uA, the same figures as
the hand runs above; cpu_s 33 to 51 a sample; no charge deck's log names gmin or source
stepping or the transient op. The same run printed dead_zone_ps 0 at tt (row dead_zone) in
cpu_s 120.
