# loop: corner_lock judged on a locked start (the two-run path at ss_hot, ff_cold, ss_cold, ff_hot)

Bench: bench/loop.py, the two-run path (row corner_lock; design review V4, W3). Runs:
`signoff sim signoff/sculptspread.toml loop --corner CORNER --out build/sim-B-loop2-CORNER -j 1`
(2026-12-21, schematic, the cells of this tree, the four corners side by side with the tt run
and one scratch run on the 8-core machine, load 4 to 6). Each table is the run's
cycles_table.txt: cycle 0 is the first after the filter's release (N_RELEASE, not judged),
cycles 1 to 10 are judged.

## What changed in the path (the row's criteria are as they were)

- Run 1 runs the mean ratio and then the modulator's own periods from reset into the counted
  train's compared edge, and hands on its state there: a locked fractional-N state with the
  modulator in the same state as run 2's (notes/loop-counted-train.md). Its lock is judged
  over its last 32 cycles at the mean ratio.
- Run 2's followers, their AC-coupled outputs and the HBTs' self-heating nodes are held at
  the operating point through the supplies' ramp: ss_hot's "no divided edge after 70 ns" was
  cell 1's clock starting 0.18 V under its common mode (notes/loop-sshot-div-edge.md).
- Run 2's train is placed from the counted modulator state and the held ring's timed
  frequency, two reference edges into the held filter first (the pump's periodic pulses),
  and the compared cycles start one free cycle after the release (N_RELEASE).
- Run 3's DIV edge has run 2's measured shape (a ramp into an RC, driven stiff); the whole
  deck's DIV edge is slow: 10 to 50% in 40 to 78 ps and 50 to 90% in 71 to 137 ps.
- A cycle's charge sign is judged against run 3's own zero (its charge against its error,
  a straight line over the judged cycles): the pump deck's zero (detpump's filter_pump, REF
  and DIV through kit buffers) lay 38 to 66 ps above the zero runs 2 and 3 share: ff_cold
  559.9 against 522.2 ps, ss_hot 596.9 against 530.7, ff_hot 644.1 against 604.9.
- The first cycle after the release is not judged: the whole deck's pump put 0.95 to 2.5 fC
  less into it than run 3's at every corner (ss_hot -0.05 against +0.90 fC, 31 ps over the
  zero: a sign error in the run before N_RELEASE; ff_cold -2.12 against -0.08; ff_hot -0.70
  against +1.06), while its K_PRE pulses met a held VT, which does not jump as a free one
  does. The ~22 fC of the first cycle before (notes/loop-two-run.md) is gone.

## Results (final code, build/sim-B-loop2-CORNER)

| corner | run 1 (ppm, ps) | first error: run 2, intent, run 3 (ps) | counts | signs wrong / judged | ring (limit 0.5%) | charge (limit 20%), q rms | locked | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_hot | +1.4, 6.5 | 564.0, 560.4, 564.6 | right | 0 / 9 | -0.0006% | 4.35%, 8.8 fC | 1 | 1008 |
| ff_cold | -4.2, 5.7 | 518.4, 520.6, 522.4 | right | 0 / 8 | -0.021% | 11.27%, 25.8 fC | 1 | 1119 |
| ss_cold | -21.1, 4.9 | 1126.9, 450.2, 1126.7 | 2 of 10 wrong | 0 / 10 | -0.72% | 154.5%, 35.2 fC | 0 | 1115 |
| ff_hot | -50.5, 14.8 | 619.6, 619.3, 622.3 | right | 0 / 9 | -0.015% | 8.74%, 14.7 fC | 1 | 989 |

Against the CI of 1bcf899: ss_hot a bench error, ff_cold ring 8.94% and charge 98.6%, ss_cold
one miscount and 106.6%, ff_hot 100.4%.

### ss_hot (band 0, VT 0.625 V, Icp on the filter 70.0 uA, DIV edge 78 / 137 ps)

| cycle | ratio | count (run 2) | error run 2 (ps) | error run 3 (ps) | charge run 2 (fC) | charge run 3 (fC) | VTR run 2 (V) | VTR run 3 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 29 | 29 | 564.0 | 564.6 | -0.05 | 0.90 | 0.6245 | 0.6245 |
| 1 | 30 | 30 | 353.9 | 351.8 | -10.99 | -11.30 | 0.6227 | 0.6233 |
| 2 | 30 | 30 | 491.2 | 491.6 | -1.99 | -2.34 | 0.6168 | 0.6170 |
| 3 | 30 | 30 | 632.0 | 632.9 | 6.73 | 6.57 | 0.6168 | 0.6167 |
| 4 | 29 | 29 | 766.7 | 766.8 | 15.02 | 14.73 | 0.6206 | 0.6205 |
| 5 | 29 | 29 | 552.2 | 548.2 | 1.34 | 0.82 | 0.6268 | 0.6267 |
| 6 | 30 | 30 | 337.0 | 331.4 | -11.75 | -12.53 | 0.6249 | 0.6247 |
| 7 | 30 | 30 | 470.9 | 469.2 | -3.25 | -3.65 | 0.6180 | 0.6175 |
| 8 | 30 | 30 | 610.4 | 612.0 | 5.33 | 5.13 | 0.6171 | 0.6165 |
| 9 | 29 | 29 | 745.3 | 746.9 | 13.59 | 13.54 | 0.6202 | 0.6198 |
| 10 | 29 | 29 | 532.0 | 531.0 | 0.21 | -0.04 | 0.6259 | 0.6257 |

### ff_cold (band 13, VT 0.680 V, Icp on the filter 166.1 uA, DIV edge 40 / 71 ps)

| cycle | ratio | count (run 2) | error run 2 (ps) | error run 3 (ps) | charge run 2 (fC) | charge run 3 (fC) | VTR run 2 (V) | VTR run 3 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 29 | 29 | 518.4 | 522.4 | -2.12 | -0.08 | 0.6789 | 0.6791 |
| 1 | 30 | 30 | 311.9 | 307.3 | -36.63 | -37.49 | 0.6724 | 0.6733 |
| 2 | 30 | 30 | 469.5 | 461.5 | -10.66 | -12.05 | 0.6615 | 0.6617 |
| 3 | 30 | 30 | 624.6 | 614.4 | 16.34 | 16.19 | 0.6634 | 0.6632 |
| 4 | 29 | 29 | 763.6 | 749.6 | 41.82 | 39.18 | 0.6705 | 0.6706 |
| 5 | 29 | 29 | 541.6 | 522.2 | 4.06 | 1.92 | 0.6797 | 0.6795 |
| 6 | 30 | 30 | 329.5 | 304.9 | -33.16 | -37.60 | 0.6742 | 0.6739 |
| 7 | 30 | 30 | 481.8 | 458.9 | -8.39 | -12.32 | 0.6633 | 0.6621 |
| 8 | 30 | 30 | 632.1 | 611.9 | 18.00 | 15.62 | 0.6649 | 0.6634 |
| 9 | 29 | 29 | 767.3 | 746.0 | 42.67 | 38.45 | 0.6719 | 0.6707 |
| 10 | 29 | 29 | 542.2 | 519.3 | 4.29 | 0.92 | 0.6808 | 0.6795 |

The whole deck's ring runs 0.021% under the curve over the cycles (-0.048% with VT held):
run 2's edges fall 20 ps behind run 3's by cycle 10 and its charges run 2 to 4 fC above.

The CI's ff_cold failure (ring 8.94%, charge 98.6%, 812 fC rms), reproduced exactly by the
committed bench in a scratch folder (build/scratch-B/old/ff_cold, 2026-12-21: 8.944%, 98.57%,
812.3 fC): it was run 3, the behavioural-ring run, that left lock, not the transistor run
(run 2's counts and signs were right, its first error 597 ps). In run 3, from the pair at
61.9 ns (REF) and 62.4 ns (DIV), the pump sank current without stop: VT fell from 0.75 V at
63 ns to 0.07 V at 72 ns (VTR 0.71 to 0.11 V), with REF and DIV both high until 67 ns and both
low after, so the detector held DN on with no edge to reset it: the detector wrapped and the
pump railed at the bottom; the ring's phase then fell 26 periods behind by 150 ns. That
deck's DIV was a B-source step of the ring's phase through 1 kOhm into 20 fF at a 100 ps
longest step (its edges landed on time points; run 3's first error was 60 ps off run 2's);
UP and DN were not saved, so what let DN stay on was not seen. Runs 3 now drive DIV stiff
with the whole deck's edge shape at a 40 ps longest step, from a locked start.

### ss_cold (band 2, VT 0.522 V, Icp on the filter 126.0 uA, DIV edge 71 / 121 ps): not met

| cycle | ratio | count (run 2) | error run 2 (ps) | error run 3 (ps) | charge run 2 (fC) | charge run 3 (fC) | VTR run 2 (V) | VTR run 3 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 29 | 29 | 1126.9 | 1126.7 | 77.33 | 78.47 | 0.5209 | 0.5208 |
| 1 | 30 | 30 | 851.3 | 835.5 | 48.36 | 47.82 | 0.5433 | 0.5442 |
| 2 | 30 | 30 | 898.8 | 870.1 | 54.03 | 51.88 | 0.5455 | 0.5462 |
| 3 | 30 | 30 | 934.1 | 896.0 | 58.00 | 54.36 | 0.5495 | 0.5494 |
| 4 | 29 | 31 | 957.8 | 915.5 | 60.66 | 57.13 | 0.5537 | 0.5528 |
| 5 | 29 | 29 | 1304.5 | 591.7 | 100.14 | 20.28 | 0.5576 | 0.5563 |
| 6 | 30 | 30 | 945.3 | 290.0 | 58.80 | -15.50 | 0.5746 | 0.5459 |
| 7 | 30 | 30 | 924.4 | 373.6 | 56.62 | -6.00 | 0.5699 | 0.5286 |
| 8 | 30 | 30 | 907.6 | 478.8 | 54.83 | 6.69 | 0.5676 | 0.5229 |
| 9 | 29 | 31 | 893.3 | 581.6 | 53.36 | 18.13 | 0.5667 | 0.5244 |
| 10 | 29 | 29 | 1212.8 | 331.7 | 89.84 | -10.85 | 0.5667 | 0.5292 |

The divider counts 31 ring periods for the first period of ratio 29 (P = 1101) after one of
30 (P = 1110), every time: edge 6 after the release (a pre-train period: the compared edge
came two ring periods late, 1126.9 ps against the intended 450.2) and compared cycles 4 and
9. P_IN was right before each edge (the bench checks it against the modulator's mirror).
A scratch copy of run 2 with the divider's nodes saved (build/scratch-B/sscold, the same
deck): at the DIV edge that starts the miscounted period, p_latch's P1 falls from 1.14 V to
0.84 V at +0.3 ns, 0.22 V at +0.5 ns and 0 at +1.0 ns (PB1 rises 0, 0.60, 1.14 V), while
cell 3's MO3 (cell 2's modulus input) reaches 0.49 V at +0.5 ns and 1.14 V at +1.0 ns: cell 2
takes its modulus while P1 is half way, and swallows as for the old P1 = 1 (+2 ring
periods). P0 rises and PB0 falls over the same 0.2 to 0.5 ns, both near 0.9 V at +0.3 ns. The
ratio latch's update races the modulus chain within one DIV edge at ss_cold: a circuit
cause in p_latch and the divider's ordering (design review R6), not the bench. Bench div's
sequences (27, 30, 31, 28, 16, 29, 27 and 29, 31, 16, 28, 30, 27, 29) have no 30 followed by 29
(P1 1 to 0 with P0 0 to 1), which is why bench div counts right at ss_cold. Leaf cells are
not this bench's to change: corner_lock stays unmet at ss_cold.

### ff_hot (band 10, VT 0.656 V, Icp on the filter 98.5 uA, DIV edge 46 / 81 ps)

| cycle | ratio | count (run 2) | error run 2 (ps) | error run 3 (ps) | charge run 2 (fC) | charge run 3 (fC) | VTR run 2 (V) | VTR run 3 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 29 | 29 | 619.6 | 622.3 | -0.70 | 1.06 | 0.6550 | 0.6551 |
| 1 | 30 | 30 | 410.9 | 406.8 | -20.01 | -20.66 | 0.6518 | 0.6527 |
| 2 | 30 | 30 | 557.7 | 551.4 | -5.72 | -5.56 | 0.6436 | 0.6441 |
| 3 | 30 | 30 | 705.8 | 699.3 | 9.01 | 10.06 | 0.6435 | 0.6440 |
| 4 | 29 | 29 | 845.2 | 834.2 | 23.80 | 23.33 | 0.6481 | 0.6490 |
| 5 | 29 | 29 | 629.0 | 612.7 | 2.19 | 2.04 | 0.6557 | 0.6564 |
| 6 | 30 | 30 | 416.5 | 396.1 | -19.24 | -21.27 | 0.6532 | 0.6538 |
| 7 | 30 | 30 | 560.0 | 540.8 | -5.40 | -6.64 | 0.6448 | 0.6446 |
| 8 | 30 | 30 | 705.3 | 685.2 | 9.06 | 7.03 | 0.6444 | 0.6440 |
| 9 | 29 | 29 | 842.6 | 823.9 | 23.64 | 22.42 | 0.6487 | 0.6481 |
| 10 | 29 | 29 | 624.9 | 603.9 | 1.84 | -0.01 | 0.6562 | 0.6557 |

## Attempts at the row (corner_lock away from tt)

1. The old path (CIs of d9ae082 and 1bcf899): notes/loop-two-run.md.
2. Hand runs (build/work/loop/CORNER) with the counted train and the held followers, the sign
   against the pump deck's zero: ff_hot locked (charge 8.77%); ss_hot two sign errors
   against 596.9 ps, none against run 3's own 531.8 ps; ff_cold charge 9.76% and one sign
   error at 539 ps against 559.9 ps; ss_cold the miscount above (and a bench error in the
   first try of the captured edge's window).
3. signoff sim (build/sim-B-loop-CORNER), the sign against run 3's zero, every cycle after
   the release judged: ss_hot one sign error in cycle 0 (above); ff_cold and ff_hot locked;
   ss_cold the miscount.
4. signoff sim (build/sim-B-loop2-CORNER), the table above: met at ss_hot, ff_cold and
   ff_hot; not met at ss_cold, where the divider miscounts (a circuit cause, above).

## With DIV's own edge in the pump's filter-loaded deck (2026-12-22)

Bench detpump's filter-loaded deck now drives DIV with the divider's own edge
(notes/pump-on-filter.md), and the behavioural runs take their bleed from it. Runs:
`signoff sim signoff/sculptspread.toml loop --corner CORNER -j 1` (build/sim-M-loop-CORNER,
schematic, the five corners side by side on the 8-core machine). The pump deck's zero now
lies 2.7 to 12.8 ps above the zero runs 2 and 3 share (38 to 66 ps before):

| corner | pump deck's zero (ps) | run 3's zero (ps) | first error: run 2, intent (ps) | counts | signs wrong / judged | ring | charge, q rms | locked | cpu_s (run 2's points, ms a point) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 533.4 | 530.7 | 565.7, 562.1 | right | 0 / 9 | -0.0005% | 4.34%, 8.8 fC | 1 | 1097 (28,730, 24.9) |
| ff_cold | 529.0 | 521.6 | 518.4, 520.5 | right | 0 / 10 | -0.023% | 11.18%, 25.8 fC | 1 | 1260 (29,030, 29.0) |
| ss_cold | 435.5 | 422.7 | 1127.2, 450.5 | 2 of 10 wrong | 0 / 10 | -0.72% | 154.5%, 35.2 fC | 0 | 1263 (28,508, 29.6) |
| ff_hot | 614.3 | 602.0 | 617.8, 617.5 | right | 0 / 10 | -0.019% | 8.96%, 14.5 fC | 1 | 1129 (28,512, 25.6) |

The figures are those of the runs above within a few tenths; ss_cold's miscount is the
divider's race above, unchanged (the circuit is not changed here).
