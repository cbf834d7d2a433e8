# loop: the transistor loop's run time (design review R10)

Runs: build/work/loop/tt (4 ns decks with `rusage all`), build/work/lt_n30/tt (0.12 us main
run at ratio 30), 2026-12-20, tt, schematic.

- (First cut; the filter is now 4 MOS, notes/lpf-bank.md, and the section at the end gives
  the deck as it is now.) The whole deck had about 850 PSP MOS devices, 12 npn13G2 and some 120 rsil/rppd/cap_cmim
  instances: lpf 264 MOS (three 16-tap strings with a 4-to-16 decoder), pfd 156, cp_core
  88, p_latch 68, the two TSPC cells 96, the two CML cells 72, the ring 60 and bias 19.
- `rusage all` on a 4 ns deck: 639 time points, 1997 iterations, 21.8 s of 26.7 s in loading
  the devices, 2.9 s factoring: about 11 ms an iteration and 35 ms a time point on one
  thread. KLU saved 10% (kept: the kit notes' warning is about .noise, which this deck does
  not run). The 0.12 us main run took 965 s with four other ngspice runs on the machine
  (54 ms a point).
- At 50 points a ring period (the kit notes' rule) 0.72 us is ~107,000 points: 60 to 95
  minutes, over the plan's 40 (R10). The plan counted ~300 devices at a few ms a point.
- Cause: the first cut's static logic (the filter's decoder and tap switches, the
  detector's delay-code gates, the pump's trim switches) is evaluated at every time point
  like the ring. The run is kept as short as the lock figure allows: the pre-runs start it in
  phase and at the right frequency, and it judges 64 reference cycles (32 running means of 32).
- Open: R10 stays on the pending list. Ways on: a filter switch
  structure with fewer devices (the decoder is 160 of the 264), and the loop bench of the plan
  started from the model's state once the model exists.

## The CI run of 2026-12-20 (clean clone, `.ci/run`, commit "Loop bench: start the reference after the ring has settled")

Bench loop measured the ring and pump (band 6, Icp 128.0 uA), ran the behavioural loop
(VT 0.6246 V) and the pre-runs (the ring at 2.9635 GHz with VT held, VT moved to 0.6169 V,
the reference from 77.9 ns), then started the 0.77 us main run at about 17:19. Signoff stopped
the bench at its 110-minute limit (18:50) before the main run ended: no figure of power or
lock. Six to twelve other ngspice runs (the div and osc corners, and the swap sequence run by
hand) shared the machine's 8 cores for the first hour. Consequence: the bench is taken out of
the signoff configuration until its run fits CI's 120 minutes with room (pending rows power,
transistor_lock, model_tracking, R10); it runs by hand with `make loop`.
Ways to fit, none tried yet: one ngspice session for pre-run B and the main run (stop, alter
the reference and the hold, resume), a shorter hold before the reference starts, and fewer
static devices in the filter's and the detector's code logic.

## The deck now (490 MOS) and bench loop back in the configuration

Runs: hand runs of `SIGNOFF_CORNER=tt python3 bench/loop.py` (build/work/loop/tt, copied to
scratch folders), 2026-12-20, tt, schematic, the machine shared with two to four other
ngspice runs.

- The filter is now 4 MOS (fixed resistors, a bottom-plate-switched C1 bank:
  notes/lpf-bank.md) and the detector 60 (one reset event, delay code by switched load:
  notes/pfd-one-event.md): 490 MOS and 18 HBTs in the whole deck (the bench counts them).
- Main run with the first-cut detector (586 MOS): 158,291 points, 4.0 iterations a point,
  15.1 ms a point, 2396 s; with the new detector (490 MOS): 158,222 to 158,224 points,
  14.1 to 14.6 ms a point, 2226 to 2315 s; the bench 2544 to 2673 s. The cost a point did
  not fall with the count as the first cut's figure suggested (35 ms for 846 MOS was taken
  with other runs on the machine): the ring, the followers and the CML cells, which run at
  every point, dominate now.
- The points are ~40% more than 50 a ring period over the run (114,000): the reference's,
  the modulator's and the ratio word's breakpoints.
- Bench loop is in the configuration again, with `minutes = 75`; it stays over the 40 minutes
  of R10 (pending `R10`).
- CI of 42489fb (`signoff run` on a clean clone, 8 cores, the other benches beside it):
  bench loop 2849 s, 2786 CPU seconds; the main run 164,413 points at 14.6 ms a point
  (2406 s); locked = 1, power 36.6 mW.

## The two-run path's cost (hand runs, 2026-12-21, frozen copy of a86730e's netlists)

Runs on a machine kept at a load of 7 to 10 by the other benches (so ms a point runs 1.5 to 2x
an idle machine's). `cpu_s` counts the bench's ngspice runs.

| run | whole deck before the ten cycles | cycles_t points | ms a point | cycles_t CPU s |
|---|---|---|---|---|
| ss_hot, the bench as committed | uic start, train after the first divided edge after 105 ns | 35,986 | 44.3 | 1595 |
| ss_hot, ring held at its operating point, train after 30 ns | 30 ns | 24,951 | 50.8 | 1267 |
| ss_cold, as the line above | 30 ns | 35,208 | 54.7 | 1925 |

The other runs of the path at ss_hot: settle 16,375 points at 8.8 to 11.3 ms (144 to 184 s),
pre-run A 625 points (16 s), cycles_b 2,400 points (15 to 34 s), the behavioural loop 5 s,
`ring_op` 4 s; steps 1 and 2 (the band search, the curve, the pump) about 100 s.

The ten cycles themselves (11.5 reference cycles, ~115 ns) are about 17,000 points at the
whole deck's ~150 points a ns: at 45 to 55 ms a point under this load that is 13 to 16 CPU
minutes, and at CI's 26.5 to 35 ms about 8 to 10, before any start. The plan's 8 CPU minutes a
corner is not reached by shortening the start alone: the cost a point (550 MOS) has to fall.

Swapping one block at a time for its stand-in (bench/behav.py) in a 12 ns whole-deck run from
uic at tt, as a measurement only: 65.0 ms a point with every block on transistors, 33.7 with
the divider a stand-in, 34.4 with the ring, 39.2 with the detector, 36.0 with cp_core, 64.6
with the output buffer (1,830 to 1,880 points each). The runs were made one after another
while the machine's load moved between 7 and 10, so the figures are not a breakdown (their
savings add to more than the whole); they say only that the divider and the ring level each
cost of the order of the rest of the deck, and the output buffer little.

## The tt run from a settled state with a phase step (hand run, 2026-12-21)

Bench loop at tt no longer runs pre-run B and the 0.69 us main run: it starts the whole deck
from the behavioural loop's settled state, corrects the held VT in the same ngspice session
and runs 36 cycles after a 100 ps phase step (notes/loop-step-run.md). The run
(build/work/step/tt, machine load 9 to 10): main run 87,232 points (196 a ns), 2989 s of
ngspice analysis time; the bench 2653 CPU s (44 minutes), locked 1, power 42.8 mW. At this
load a point cost ~28 CPU ms, twice the idle figure; on an idle machine the bench would be
~25 CPU minutes, still over the 20 aimed at.
A second run with 34 cycles and no pre-run A (build/work/step2/tt, load 6 to 10): 83,429
points, 2371 s analysis time, the bench 2561 CPU s, locked 0 (the step's tail: 214 ppm over
the last 16 cycles); N_STEP is back at 36.

## The counted train's cost (design review W8; signoff sim, 2026-12-21, schematic)

Runs: `signoff sim ... loop --corner CORNER -j 1` (build/sim-B-loop2-CORNER), five benches side
by side with one more ngspice run on the 8-core machine (load 4 to 6), so ms a point sits
between an idle core's (14.6) and CI's (25 to 32).

| part | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|
| band search, curve, pump DC, gate, ring_op (CPU s) | 145 | 152 | 159 | 139 |
| the pump on its filter (filter_pump) | 37 | 42 | 46 | 42 |
| run 1 (settle, ~22,500 points at 4.6 to 5.3 ms) | 108 | 116 | 101 | 107 |
| run 2 (cycles_t): points, ms a point, CPU s | 28,730, 24.0, 688 | 29,030, 26.7, 776 | 28,508, 27.2, 776 | 28,511, 23.3, 665 |
| run 3 (cycles_b) | 26 | 27 | 28 | 30 |
| bench cpu_s | 1008 | 1119 | 1115 | 989 |

Run 2 was 30,800 to 53,200 points before (CI of 7b2ba50, the runs of notes/loop-two-run.md),
150 to 197 points a ns; it is now ~148 a ns (`set xtrtol=7`, notes/loop-counted-train.md)
over ~195 ns: the train's start (T_REL_HELD = 8 ns with the followers held, the captured
edge 33 to 43 ns, two held edges) and eleven compared cycles, the run ending at its last
cycle rather than at the latest the captured edge could come. The eleven cycles alone are
~16,500 points: at CI's 26 to 32 ms a point 7 to 9 CPU minutes before any start or any
step before run 2; the bench's 10 minutes a corner is not reached at ~500 MOS (pending
`ci_budget`). The tt run: notes/loop-tracking.md.

## The two-run path on an idle machine (2026-12-22)

The CI of b382004 (8 cores, every bench beside the others) gave bench loop 1026 to 1181 CPU s
a corner and 2366 at tt. To see how much of that is the machine's load: the ss_hot run alone
on the idle 8-core machine (load ~1, `signoff sim signoff/sculptspread.toml loop --corner
ss_hot -j 1`, build/sim-idle-loop-ss_hot in a clean clone of b382004, schematic): 871 CPU s
(1029 in the CI), run 2 28,730 points at 20.1 ms a point, 578 s (23.6 ms, 678 s in the CI);
band search, curve, pump DC, gate and ring_op 137 s, the pump on its filter 38 s, the settling
run 86 s; locked 1 with the same figures. So even alone a corner takes ~14.5 CPU minutes
against the plan's 10: run 2 alone is ~9.6, and the compared cycles (~16,500 points) ~5.5 of
them. The load accounts for about a sixth of the CI's figure, not for the miss.
