# loop: the whole deck's ring drifted for hundreds of ns after its start (charge agreement)

Bench: bench/loop.py, the two-run path (row corner_lock). Runs: hand runs on a frozen copy of
the joined netlists and levels of commit a86730e (2026-12-21, ss_hot, schematic; scratch scripts
that call the bench's own functions), the machine shared with six to eight other ngspice runs.

## Symptom

Runs 2 (whole deck) and 3 (ring and divider behavioural) disagreed on the net charge per
cycle by 84% rms (limit 20%). Runs 2 and 3 side by side, cycle by cycle (UP and DN saved):

- the detector and pump answer alike in both: DN is the reset pulse (224 to 238 ps) in both,
  UP less DN follows each run's own edge error, and each cycle's charge follows its UP less
  DN in both runs;
- the pairing is right: run 2's charges against run 3's shifted one cycle either way differ
  by 136% and 89%, against 84% unshifted;
- the edge errors part by ~20 ps a cycle: run 3's divided edges are 11 ps late at cycle 0,
  108 at cycle 3, 276 at cycle 8; the ring of run 3 was 0.20% slower over the ten cycles.
  At Icp 84 uA, 200 ps of edge is 17 fC, more than the charges' own rms (13.4 fC).

The whole deck's ring against the curve f(VT) that runs 1 and 3 use, in 10 ns windows at the
deck's own VTR: -4.8% at 0 to 10 ns, -0.51% at 60, -0.06% at 90, +0.04% at 100, +0.17% at 120
(the train's start), +0.31% at 150, +0.40% at 200 to 230 ns, still rising. The bench's
`ring_vs_curve_pct` (+0.03%) was its mean from 90 to 122 ns, across the zero of that drift.

## Cause

The deck starts from zero (`uic`) with the supplies ramped in 1 ns. Bench osc, whose curve the
behavioural ring follows, starts its ring from the operating point. Nodes of the ring level
and the bias cell with long time constants start far from that point: the band capacitors'
bottom plates (their switch off, the plate floats: the outputs' rise pushes it up through the
MIM capacitor and only the off switch's leakage brings it down), the varactors' AC-coupled
gates and their bias string, and the bias cell (VMID and VQ and its OTA). The ring level
alone in bench osc's frame (ss_hot, band 0, VT 0.6 V, 150 ns, frequency in 8 ns windows):

| start | 20 ns | 30 ns | 60 ns | 100 ns | 140 ns |
|---|---|---|---|---|---|
| operating point (bench osc's way) | 2.96396 | 2.96379 | 2.96359 | 2.96350 | 2.96348 |
| `uic` from zero, supplies ramped | 3.09568 | 2.88824 | 2.96543 | 2.98575 | 2.99418 |
| as above, bottom plates, varactor gates and string held at the operating point to 2 ns | 3.21500 | 2.96650 | 2.98399 | 2.96960 | 2.96324 |
| as above, every node of the ring level and the bias cell held (280) | 2.96404 | 2.96383 | 2.96360 | 2.96352 | 2.96347 |
| bottom plates, gates, string and the bias cell's nodes and outputs held (84) | 2.96407 | 2.96368 | 2.96349 | 2.96349 | 2.96349 |

## Fix

`ring_op` runs bench osc's frame at the corner, band and VT to its operating point and reads
those 84 nodes (and the tuning port's capacitance, below); the whole deck holds them there
through bench switches until 2 ns (after the supplies' ramp), then lets go, and the ring is
kicked at 5 ns as before. The ring's timing window now starts at 20 ns (T_SETTLE, was 90).

The whole deck with the hold (run 2, ss_hot, frozen cells): the ring ran at a steady
2.9345 GHz from 10 to 45 ns with VT held at 0.5872 V, -0.78% against the curve, where before
it had crossed the curve at ~95 ns on its way up. With the drift gone, the curve itself was
shown off: bench osc's frame carries CBUF (15 fF) for the output buffer and not the level's
10 fF routes Cw_p0/Cw_n0. In bench osc's frame from the operating point (ss_hot, band 0, VT
0.5872 V, 15 to 30 ns): 2.95512 GHz as it is; 2.93944 with the two 10 fF routes; 2.93268 with
the routes and the outbuf cell (and the serializer's load) in place of CBUF. The bench now
measures its own curve that way (`level_curve`, at the whole deck's time step). The whole
deck's held ring against that frame: +0.06% at ss_hot; at ss_cold (band 2, VT 0.4838 V) the
frame gives 2.95100 GHz as it is, 2.93599 with the routes, 2.92947 with the routes and the
buffer, and the whole deck's held ring 2.93395 (+0.15%): what is left is the divider's input
(bench osc's CGCK, 120 fF a side, in the frame).

The divider starts late: in the same run it gave its power-up edge at 1.3 ns, none until
38.8 ns, then periods of 20 and 18 ring cycles and right ones from 52 ns (without the hold:
none until 81 ns, 17 and 19, right from 93 ns). With the reference train after 30 ns two of
the ten cycles miscounted. The train now starts after the first divided edge after 70 ns
(T_REF_MIN, was 105) and pre-run B is 85 ns (T_PRE, was 125).

At tt (pre-run B as the bench builds it, 85 ns, the ring held through the ramp; curve from
bench osc's frame): the ring at 2.94501 GHz at 5 ns, 2.94070 at 20, 2.93981 at 45 and 2.93980
at 75 ns (0.03% from 20 to 75 ns), -0.68% against bench osc's curve at the held VT, as at
ss_hot; the divider counted 17 and 18, then right from 13 ns; its first edge after 70 ns came
at 73.6 ns. 16,385 points, 609 s at 37 ms a point (the old pre-run B was 125 ns).

The comparison of runs 2 and 3 also showed a term missing from runs 1 and 3: the ring's
tuning port loads VTR with the varactors' channels, C_VT = 0.56 pF at ss_hot (against
C3 = 1 pF), which runs 1 and 3 left out and no run counted in a cycle's charge. Runs 1 and 3
now carry C_VT (read at the handed VT by `ring_op`) and the level's 10 fF route on VTR, and
every run counts both in the charge of a cycle. On the old runs' waveforms, counting 0.5 to
1 pF more on VTR moved the charge agreement only from 84% to 81 to 79%.

## Tried, not kept

- The whole deck from its DC operating point (no `uic`), with or without every node of the
  ring level and the bias cell forced by `.ic`: the operating point fails (gmin and source
  stepping, then "timestep too small" on the ring's first HBT).
- `uic` with the supplies at their values from t = 0 and every node of the ring level and the
  bias cell set by `.ic`: the device-internal nodes (the HBTs', the r3_cmc resistors') cannot
  be set and start at zero: "timestep too small" at the first point.
- With KLU, `.ic` on a node joined only to OSDI devices stops the run ("the needed element
  doesn't exist in the matrix"); a 1e-21 F capacitor on such a node gives it the element.
