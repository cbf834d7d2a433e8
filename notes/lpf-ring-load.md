# lpf: the ring's tuning port loads C3, and the model left it out

Block: lpf (xschem/lpf.sch), with the model (model/fit.py, model/deck.py, bench/model.py).

## The failure

Row peaking (2.0 dB) at ss_hot: bench model printed 1.976 to 2.002 dB there (CI run of 7b2ba50,
model), and it was worse than that figure: the model's VTR node held C3 (1.0 pF) alone, while
on transistors VTR also carries the four ring stages' varactor channels (spice/ring.spice joins
every vco_cell's VT to VTR). Their capacitance, by an `.ac` at the ring's balanced operating
point (4 MHz, band 8; hand runs on the cells of 09:29 UTC, 2026-12-21, schematic):

| VT (x VDD/8) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt (pF) | 1.12 | 1.08 | 1.01 | 0.82 | 0.61 | 0.42 | 0.38 | 0.37 | 0.36 |
| ss_hot | 1.09 | 1.04 | 0.96 | 0.78 | 0.58 | 0.42 | 0.37 | 0.36 | 0.36 |
| ff_cold | 1.17 | 1.14 | 1.09 | 0.91 | 0.68 | 0.47 | 0.38 | 0.37 | 0.36 |
| ss_cold | 1.06 | 1.02 | 0.88 | 0.68 | 0.49 | 0.38 | 0.37 | 0.37 | 0.36 |
| ff_hot | 1.21 | 1.17 | 1.12 | 1.01 | 0.79 | 0.57 | 0.41 | 0.37 | 0.36 |

The same at band 0 and band 15 (the bank is on the outputs). With the ring oscillating (tt,
band 8, VT ramped 0.60 to 0.62 V over 50 ns, transient) the charge gave 0.64 pF against
0.61 pF at the operating point, so the operating point stands for the running ring within ~5%.

At the locked VT (0.44 to 0.70 V) that is 0.45 to 0.95 pF more on VTR. With it, the linear
loop (model/linear.py's transfer on the fits of the CI run of 7b2ba50) peaks by 2.78 to
3.08 dB at ss_hot over 4.4 to 5.0 MHz of bandwidth, 1.7 to 1.9 dB at tt and ff_hot.

## Cause

Design: C3 (1.0 pF) and C2 (1.0 pF) were sized without the ring's load; the plan's "C3 ~1 pF
with varactors" meant the sum. With the load, C2 + C3 + C_VT (2.5 to 3 pF) against C1 (30 pF
at tt) puts the upper pole near 3 x the bandwidth at ss_hot, where R1 is 1.49 x and C1 is
calibrated down to hold R1 C1, but C2 and C3 are not (R1 C2 is 1.62 x there).

Model: bench model measured lpf alone, so its linear deck and its behavioural deck never saw
the load; the peaking row was judged on a lighter loop than the transistor one.

## Fix

- Model: model/fit.py measures the ring's tuning-port capacitance C_VT on the ring fit's VT
  grid in every run (one small `.ac` deck, `ring_cvt`); the behavioural deck loads VTR with it
  as a voltage-dependent capacitor (model/deck.py), and the linear deck and the jitter budget
  take C3 + C_VT(VT0) at the locked VT (bench/model.py, loop_values).
- Filter: C2 1.00 -> 0.80 pF and C3 1.00 -> 0.20 pF at tt (cap_cmim 21.40 um and 10.93 um
  square; the rsil ends as before). Chosen on the linear transfer with C_VT at each corner's
  locked VT (model/linear.py's bw_peak on the fits of the CI run of 7b2ba50), the largest peaking at 4.8
  MHz of bandwidth over the five corners:

| C2, C3 (pF at tt) | ss_hot | tt | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1.0, 1.0, no C_VT (what the model judged) | 1.96 | 1.40 | 1.22 | 1.40 | 1.39 |
| 1.0, 1.0, with C_VT (the circuit) | 2.96 | 1.73 | 1.39 | 1.62 | 1.90 |
| 1.0, 0.4 | 2.06 | 1.47 | 1.27 | 1.40 | 1.57 |
| 0.8, 0.3 | 1.79 | 1.38 | 1.21 | 1.31 | 1.46 |
| 0.8, 0.2 (chosen) | 1.70 | 1.34 | 1.19 | 1.28 | 1.43 |
| 0.8, 0.1 | 1.62 | 1.31 | 1.17 | 1.24 | 1.39 |

C3 0.2 pF keeps a capacitor of the filter's own on VTR (the third pole R3 (C3 + C_VT) at
~100 MHz at tt, VT 0.6 V) and the plan's ~1 pF on VTR with the ring. Bench model at ss_hot
with the new cell and the model's C_VT (hand run, the cells of 09:29 UTC with this lpf, the
new TRIM table): peaking 1.652 to 1.738 dB, bandwidth 4.452 to 4.760 MHz
(build/work/model/s11/a_ss_hot).

## What it costs

Less capacitance on VT and VTR (C2 + C3 + C_VT ~1.8 pF against ~2.6 pF at tt, VT 0.6 V), so
more reference ripple on VTR: the stretch row ref_spur (bench detpump, which simulates lpf
with the ring) is expected to move up by a few dB; it was not run here. The step's first
cycle puts its charge on a smaller C2, but VT reached the pump's rails with 1.0 pF already
(notes/lpf-step.md), so the step's extremes are not expected to change much; bench lpf's step
was not rerun either.

Not done: the bottom-plate or route capacitance of the drawn filter and ring (extraction).

Final runs (bench model by hand, the cells of 10:34 UTC, the second TRIM table,
notes/model-trim-by-band.md): peaking 1.370 (tt), 1.656 (ss_hot), 1.234 (ff_cold), 1.597
(ss_cold), 1.568 dB (ff_hot), with C_VT in the model at every corner.

## Reruns with C2 0.80 pF and C3 0.20 pF

Bench lpf at tt (hand run, schematic, the cells of 9f5a923, 2026-12-21, build/work/a3/lpf_tt):
r1_c1_ns 270.66, cal_code 8 (1000), c2_pf 0.802, c3_pf 0.201, r3_ohm 2000, c1_pf 30.0. The
0.9-period step (TRIM 1111), against the tt row of notes/lpf-step.md (C2 = C3 = 1.0 pF):

| | VT max (UP) | VT min (DN) | N1 max / min | VTR max / min | bottom plates min / max | charge UP / DN (pC) |
|---|---|---|---|---|---|---|
| C2, C3 1.0 pF | 1.101 | 0.051 | 0.630 / 0.549 | 1.031 / 0.109 | -0.051 / 0.030 | 1.24 / -1.42 |
| C2 0.8, C3 0.2 pF | 1.172 | 0.018 | 0.627 / 0.555 | 1.154 / 0.028 | -0.045 / 0.027 | 0.98 / -1.05 |

VT reaches the pump's rails sooner, so less of Icp x 9 ns lands (the pump clips); N1 and the
bottom plates move less. The step deck carries C3 alone on VTR, without the ring's load, so
its VTR figures are the filter's, not the loop's; it was run at tt only.

Bench detpump's reference spur (hand runs, schematic, same cells), with the deck as it was (C3
alone on VTR) and with the ring's tuning-port capacitance added on VTR as a capacitor
(ring_cvt_pf, the model fit's small-signal deck at VT 0.6 V):

| corner | Kv band, MHz/V | spur_dbc, C3 alone | ring_cvt_pf | ripple_uv with the ring's load | spur_dbc with the ring's load |
|---|---|---|---|---|---|
| tt | 6, 647 | -26.92 | 0.607 | 7895 | -31.85 |
| ss_hot | 0, 665 | not run | 0.545 | 4675 | -36.17 |
| ff_cold | 13, 609 | not run | 0.737 | 11820 | -28.87 |
| ss_cold | 3, 537 | -28.03 | 0.439 | 9839 | -31.56 |
| ff_hot | 10, 601 | not run | 0.836 | 6195 | -34.60 |

With the ring's load the stretch row ref_spur (-35 dBc) is met at ss_hot only; tt, ff_cold,
ss_cold and ff_hot miss it (ff_cold by 6.1 dB: Icp is largest there, and the bench holds
TRIM at 1000). At tt and ss_cold the smaller C2 and C3 cost 3.6 and 4.7 dB against the -35.4
and -36.3 dBc of the older cells with C3 1.0 pF alone (notes/pump-status.md, a deck without
the ring's load).
