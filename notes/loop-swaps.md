# loop: the swap sequence and a start-up stop with two stand-ins

Script: bench/swaps.py (`make swaps`), stand-ins in bench/behav.py, the divider's in
bench/behav/div_beh.sv. Runs: build/work/swaps/*/tt, build/work/bis/*/tt (2026-12-20).

- **Stand-ins that stop ngspice at t = 0.** The whole deck with every block a stand-in
  stopped at its first time point ("timestep too small; initial timepoint: cause unrecorded").
  A bisection (pre-run A of each deck, build/work/bis) showed it passes with either the
  detector or the ring on transistors and fails whenever both the detector's XSPICE stand-in
  and the ring's B-source stand-in are in: the event-driven detector, the switches and the
  phase integrator form one loop that the first time point does not resolve under `uic`.
  Fix: the sequence's step 0 is the behavioural loop of bench/behav.py (its own deck, which
  locks), and the detector is swapped first.
- **Ideal pump sources into open switches.** The first pump stand-in's ideal 125 uA sources
  pushed into a node with both switches open at t = 0 (VDD still 0): 128 V, no first time
  point. Fix: the stand-in's currents follow VDD as it ramps, and 1 MOhm from each source to
  DUMP (no current once steered, as DUMP follows VT).

## The first swap runs (2026-12-20, tt, schematic; `bench/swaps.py`, 0.40 us after the reference starts)

The runs of steps +pfd, +lpf, +bias, +cp_core, +cp_sw, +divider and +ring finished their
simulations, but bench/swaps.py then stopped on `np.trapz`, which the machine's numpy 2.4
no longer has (fixed: bench/loop.py integrates with `trapezoid`). Their waveforms were judged
again afterwards by bench/loop.py's judge over 16 cycles, with no new simulation:

| step | locked | div_ppm | 16-cycle mean error (ps) | its spread (ps) | VT at the end (V) |
|---|---|---|---|---|---|
| behavioural | 1 (its own deck: phase slope below 10 ppm over 2 us) | - | - | - | 0.625 |
| +pfd | 0 | 6597 | 1844 | 765 | 0.666 |
| +lpf | 0 | 7592 | 2018 | 989 | 0.673 |
| +bias | 0 | 7592 | 2018 | 989 | 0.673 |
| +cp_core | 0 | -3167 | 932 | 337 | 0.605 |
| +cp_sw | 0 | 1352 | 390 | 135 | 0.633 |
| +divider | 0 | 1487 | 370 | 148 | 0.634 |
| +ring | 0 | -1034 | 153 | 116 | 0.534 |

No step met the lock figure within 0.40 us, so "the loop stays locked at each swap" is not
shown yet. Seen in the waveforms: with the transistor detector and the stand-in pump (steps
+pfd to +bias) the first reference edges drive VT down to -0.33 V before the loop pulls back
(the detector's 503 ps overlap into ideal switches and sources); from +cp_sw on, the edge
error moves by about one ring period (0.34 ns) from edge to edge, the modulator's doing, and
its 16-cycle mean is still moving at the end: the filter's slow tail (R1 C1 = 270 ns) has not
died out, and at +ring VT was still falling (0.56 to 0.53 V) as the ring's start-up drift went
on. Open: longer swap runs (about 1 us after the reference starts) and a look at the +pfd
start-up; the steps' runs take 30 to 50 minutes each.

## The swap runs again, with the start state mended (2026-12-21, tt, schematic)

Run: `make swaps` equivalent (bench/swaps.py, eight steps side by side), build/work/swaps/*/tt,
after the fixes of notes/loop-start-state.md and notes/pump-startup.md (VT held on the right
node, the detector cleared before the train, PG held while cp_core is on transistors), the
reference from 105 ns and 0.425 ns ahead of a divided edge (the bleed's offset; bench loop
itself starts at the measured zero-charge offset), 0.40 us run, judged over 16 cycles.

| step | locked | div_ppm | 16-cycle mean error (ps) | its spread (ps) | VT at the end (V) | run (s) |
|---|---|---|---|---|---|---|
| behavioural | 1 (phase slope 5.35 kHz over its last 2 us) | - | - | - | 0.625 | 2 |
| +pfd | 1 | -14.0 | 434.9 | 28.8 | 0.624 | 93 |
| +lpf | 1 | -21.7 | 434.5 | 28.9 | 0.624 | 104 |
| +bias | 1 | -21.7 | 434.5 | 28.9 | 0.624 | 128 |
| +cp_core | 0 | -1033.5 | 1670.7 | 388.3 | 0.618 | 249 |
| +cp_sw | 1 | 62.2 | 587.7 | 30.1 | 0.625 | 256 |
| +divider | 1 | 37.3 | 546.3 | 29.9 | 0.625 | 871 |
| +ring | 0 | -271.5 | 467.0 | 46.8 | 0.540 | 1756 |

- +bias equals +lpf in every figure: every consumer of the bias is still a stand-in at that
  step, so the step cannot fail (as the review of the first cut found); it stays until the
  stand-ins take their bias from the bias cell.
- +cp_core, a miss, kept: the transistor core with the stand-in switches lost lock (mean error
  1.67 ns, the ring 0.1% slow). Not analysed yet; the next step, with the switches on
  transistors too, locks.
- +ring, a miss, kept: in the whole deck less the output buffer, the ring ran 2.9938 GHz at the
  held VT (pre-run B), 1.1% above the osc bench's curve, so the run started with VT moved
  to 0.550 V and the bleed's 0.425 ns lead, ~100 ps off the zero-charge offset; 0.40 us did
  not bring it to 100 ppm (-272 ppm; the 16-cycle mean within 46.8 ps). Bench loop, the last
  step with the output buffer too, starts at the measured offset, runs 0.69 us and locks
  (CI of 42489fb and of bc3b6da).
