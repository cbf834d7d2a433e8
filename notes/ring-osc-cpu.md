# osc: the bench's CPU time (one deck of runs of neighbouring bands)

Symptom: bench osc took 205 to 269 CPU seconds a corner in CI (five corners, about a tenth of
CI's core budget); 290 s at tt and 355 s at ss_hot in hand runs with one ngspice at a time
on a machine running eight other jobs (2026-12-21, the cells of that morning frozen).

Cause: each of the 37 points was its own transient from the operating point with the ring
kicked: SETTLE + 2 + 3 cycles and 0.7 of slack, 8% longer for the sizing, at 54 time points
a cycle (11.6 cycles, ~620 time points a point). A time point costs ~10 ms at tt (PSP,
HICUM and r3_cmc devices, ~4 Newton iterations a point; `rusage` of a probe deck), so the
37 points were ~240 s and the drift and stress decks ~30 s more.

Probes (hand runs at tt on the frozen cells):
- band 6 at VT 0.6 V for 30 cycles: once the start is over the period moves by under 0.02%
  from one cycle to the next, and drifts ~0.1% down over 30 cycles (the tails' bias line
  settling, notes/ring-osc-settle.md);
- 35 time points a cycle gave f 0.23% low with a cycle-to-cycle ripple of 0.05%: the kit
  notes' 50 stays;
- a start from `.ic` (P0/N0 forced apart) instead of the kick gave f 0.3% lower than the
  kicked start, and rising: not used, the kick stays;
- the band bits switched inside a running transient (bands 0 to 3 at VT 0.35 V): the first
  cycle after a change is up to 0.15% off, the next ones within 0.02% of each other and
  0.06% below the one-point-a-transient figure (the ring has run longer).

Fix: the points run in one deck as runs at one VT each (a VT change moves the varactor
gates' 19 ns bias RC, so VT is not stepped inside a run); a run holds neighbouring bands
(nominal spread up to 1.2), its band bits step with 20 ps edges, a band's windows open at
its second rising crossing after the change and must lie inside its own segment (a bench
error otherwise). Bands 0, 5, 10 and 15 always start a run, so their 12 points (Kv, and the
window's ends f_low_ghz and f_high_ghz) are timed alike at every VT, from the kick as
before. The check and timing windows are 1 and 2 cycles (were 2 and 3); the
settled check still compares them to 0.2%. The drift's two temperatures run at the end of
the same deck, sized from the carrier band timed at the corner's temperature. The first run
is band 0 at VT 0.35 V alone (sized from f_nom; at ff_cold it runs at 1.27 x f_nom, inside
FAST). Every figure and check stays.

Result (hand runs, one ngspice at a time, same machine load, schematic; "old" the bench
before, "new" after; the new runs on the drawn leaves, which hold the same devices, nodes and
sizes as the frozen cells of the old runs, notes/schematics.md):

| corner | cpu_s old | cpu_s new | largest change of f over the 37 points | f_low_ghz | f_high_ghz | overlap_min | kv_ratio | drift_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 290 | 205 | 0.074% | 2.1219 -> 2.1224 | 3.9148 -> 3.9155 | 0.592 -> 0.593 | 1.397 -> 1.413 | -9.369 -> -9.382 |
| ss_hot | 355 | 231 | 0.072% | 1.6977 -> 1.6979 | 3.0674 -> 3.0677 | 0.517 -> 0.518 | 1.864 -> 1.892 | -9.908 -> -9.859 |

vgc_max_v did not move; swings and ring_ma moved by under 0.6% (windows of 2 cycles, not 3).
The machine ran eight other jobs throughout (load ~8.5 on 8 cores), so cpu_s is high in both
columns; the cut is 29 to 35%. The target of 120 s a corner is not reached: the floor here
is the 37 points' windows at 50 time points a cycle (~14,000 time points at ~10 ms).

A first version without the run starts (every band could be a later band of its run) moved
kv_ratio by +5.8% at tt (1.397 to 1.478) and +4.9% at ss_hot (1.864 to 1.956), with every
f within 0.072%: kv_ratio is a ratio of two frequency differences of 3 to 4% each, so a 0.07%
shift of one point moves it by ~2%, and band 15 at 0.6 V was a run's first band while at
0.35 and 0.85 V it was a later one (timed 10 to 40 cycles after the kick, where the tails'
bias line has drifted ~0.07% further). The run starts cost ~3% more time points.

## Second cut: the deck stores only what its measures read

Symptom: 185 CPU s at tt and 191 at ss_cold (hand runs, 2026-12-21, the cells of 9f5a923),
against CI's 200 CPU minutes for every bench.

Cause: the main deck's transients stored every node and device-internal node at every time
point (~15,600 time points over the 39 points' runs at tt), though its measures read only
P0, N0, CKP, CKN and VCC's current.

Fix: `save v(p0) v(n0) v(ckp) v(ckn) vcc#branch` before the first run (the stress deck
already saved only its devices' nodes). The solution is the same: a probe of the deck's first
three runs gave byte-identical `pt` lines with and without it (42.4 and 39.8 CPU s).

Result (hand runs `SIGNOFF_CORNER=<corner> SIGNOFF_DIR=... python3 bench/osc.py`, one ngspice
at a time within the bench, schematic, the cells of 9f5a923, 2026-12-21):

| runs | cpu_s before | cpu_s after | printed lines that changed |
|---|---|---|---|
| tt, apart (12:53 and 13:22 UTC) | 185 | 140 | none but cpu_s |
| ss_cold, apart (13:20 and 13:27 UTC) | 191 | 149 | none but cpu_s |
| tt, side by side (both started at 13:50 UTC) | 153 | 146 | none but cpu_s |

Every band line and figure printed byte-identical. The runs apart differ mostly by the
machine's load (it ran other jobs, load 5 to 13 on 8 cores): side by side, and in the probe of
the first three runs, the cut is 5 to 6%. So the bench is still ~150 CPU s a corner here, at
2.5 CPU minutes only on a quiet machine. The rest is the points' windows at 50 time points a
cycle and the run starts' settling (SETTLE, kept: see above); any shorter segment moves the
later bands of a run, which kv_ratio and overlap_min magnify 20 to 30 times, and a shorter
tail on a run's last segment (up to 2.5 cycles at tt) would save ~3% against the risk of a
window past its segment at an untried corner: not done.
