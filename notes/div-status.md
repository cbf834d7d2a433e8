# divider: status (overwritten as the work goes)

All figures from the schematic (xschem netlists of the leaves drawn by hand), hand runs of
bench/div.py, 2026-12-21, the bias cell in the deck, both drives through real followers
(a: a 3.0 GHz source with the ring's levels, edges and load resistance into one ef; b: the
ring at its top band), the register's delay swept 0.2 to 3 ns word by word, 7 judged words a
drive. Each bench ran its decks one at a time (SIGNOFF_DIR set), two benches at once; the
machine's load average was 7.8 to 9.5 on 8 cores.

Run set C: the cells of notes/div-lean-cells.md with the P/PB overlap sizing of
notes/div-pb-overlap.md (229 MOS), VCM from the bias cell's threshold-following divider
(notes/div-ffhot.md), drive (a) at 30 time points a cycle (notes/div-cpu.md).
Run folders: build/work/div/r2/CORNER.

| corner | top band | errors a | errors b | ck_pp_v a / b | o1_pp_v a / b | o2_pp_v a / b | input common mode | div_mw | delays (ns) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.9128 GHz | 0 of 7 | 0 of 7 | 0.4324 / 0.3981 | 0.9522 / 0.8188 | 1.2587 / 1.2142 | 0.8476 to 0.8601 V | 7.845 | 0.205 to 3.010 | 391 |
| ss_hot | 3.0645 GHz | 0 of 7 | 0 of 7 | 0.4362 / 0.3396 | 0.7092 / 0.6042 | 1.0016 / 0.9771 | 0.8145 to 0.8266 V | 5.498 | 0.212 to 3.019 | 347 |
| ss_cold | 3.3597 GHz | 0 of 7 | 0 of 7 | 0.4343 / 0.3611 | 0.8676 / 0.7673 | 1.1528 / 1.1243 | 0.8559 to 0.8644 V | 6.071 | 0.211 to 3.016 | 467 |
| ff_hot | 4.4045 GHz | 0 of 7 | 0 of 7 | 0.4255 / 0.4052 | 0.9252 / 0.7320 | 1.2830 / 1.2180 | 0.8298 to 0.8445 V | 9.361 | 0.202 to 3.011 | 369 |
| ff_cold | 4.9075 GHz | 0 of 7 | 0 of 7 | 0.4240 / 0.4335 | 1.1415 / 0.9384 | 1.4434 / 1.3700 | 0.8725 to 0.8833 V | 10.586 | 0.202 to 3.006 | 547 |

- Every word counted right at every corner from both drives: drive (a) 27, 30, 31, 28, 16,
  29, 27; drive (b) 29, 31, 16, 28, 30, 27, 29 (31 and 27 written 0.2 ns after DIV).
- ck_pp_v, o1_pp_v, o2_pp_v: the least differential peak-to-peak over the judged periods at
  cell 1's clock gates, cell 1's output (cell 2's clock) and cell 2's output (the converter's
  input); the bench prints each one's range too. Input common mode: cell 1's clock gates over
  the first and the last judged period, both drives; it falls by 2 to 15 mV between them.
- ff_hot was first run with drive (a) at 50 points a cycle (build/work/div/r1/ff_hot): the same
  counts, 14,816 points on drive (a), cpu_s 515.
- Time points: drive (a) 10,067 to 10,127, drive (b) 12,812 to 18,606 (notes/div-cpu.md).
- The run sets before (A and B, VCM = 0.75 VDD, drive (a) at 50 a cycle) counted right at tt,
  ss_hot, ss_cold and ff_cold and stopped at ff_hot's drive (a) ("DONE never rose"); their
  cpu_s was 574 to 753 (572 for ff_hot's failed run).
