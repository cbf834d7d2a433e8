# divider: status (overwritten as the work goes)

All figures from the schematic (xschem netlists of build/netlist), hand runs of
bench/div.py, 2026-12-21, with the bias cell in the deck and both drives through real
followers (drive a: a 3.0 GHz source with the ring's levels, edges and load resistance into
one ef; drive b: the ring at its top band), 8 words a drive.

The cells: cell 1 is two div23_cml in parallel (notes/div-cml-cell1.md); cml2cmos is a
self-biased inverter (notes/div-converter.md), which fixed ss_cold and chatters at ff_hot.

| corner | top band (ring-only deck) | errors a | errors b | ck_pp_v a / b (V) | div_mw | cpu_s | converter |
|---|---|---|---|---|---|---|---|
| tt | 3.8797 GHz | 0 of 7 | 0 of 7 | 0.431 / 0.399 | 7.77 | 716 | first cut (Bazes) |
| ff_cold | 4.8763 GHz | 0 of 7 | 0 of 7 | 0.422 / 0.434 | 10.47 | 845 | first cut (Bazes) |
| ss_cold | 3.3247 GHz | 0 of 7 | 0 of 7 | 0.434 / 0.362 | 5.88 | 687 | self-biased inverter |
| ff_hot | 4.3949 GHz | 3 of 7 | 4 of 7 | 0.423 / 0.405 | 9.44 | 526 | self-biased inverter |
| tt | 3.8797 GHz | 0 of 7 | 0 of 7 | - / 0.399 | 7.79 | 699 | self-biased inverter |
| ff_cold | 4.8763 GHz | bench error | 0 of 7 | - / 0.434 | - | 865 | self-biased inverter |
| ss_hot | 3.0357 GHz | 0 of 7 | 2 of 7 | 0.436 / 0.340 | 5.45 | 592 | self-biased inverter |
| ff_cold | 4.8763 GHz | 0 of 7 | 0 of 7 | (printed) | (printed) | 761 | self-biased inverter, bench with T_REL |

- ff_hot: every wrong period is a word with P0 = 1 (27 as 26 and 29, 29 as 30 and 31, 31 as
  32 and 33): the converter chatters while OUT2 holds a level (notes/div-converter.md).
- ff_cold with the self-biased inverter, drive a: a DIV edge at 8.007 ns fell inside the
  register's 50 ps release, was not counted by the register and was judged as counted; the
  bench stopped ("P_IN did not change before the DIV edge at 13.342 ns"). Fixed in the bench
  (T_REL). The same run's waveform judged again by the fixed check: 0 of 7, DIV periods 27,
  30, 31, 28, 16, 29, 27; the rerun with the fixed bench: 0 of 14 (last row).
- ss_hot, drive b (the ring's top band, 3.036 GHz, the least clock amplitude of any run,
  0.340 V pp): 31 counted 33 and 27 counted 30, both words written 0.2 ns after DIV and both
  with P0 = 1; drive a at 3.0 GHz counted every word right, 28 at 0.2 ns included. Not
  analysed (the first cut's cell 1 gave 0 of 26 at ss_hot with an ideal 100 uA tail bias).
- Every word 27 to 31 and 16 counts right at tt's 3.88 GHz and ff_cold's 4.88 GHz top band
  (the first cut: 4 of 13 and 13 of 13 wrong) and at ss_cold (the first cut: no DIV edge).
- The (P0 before, ratio) pairs and the four register delays: 12 pairs and 3 to 4 words a
  delay over both drives in every run that finished.
- Not done: VREF biased like the triode tails (design review T3); CPU time (notes/div-cpu.md).

Run list of this round (build/work/div/CORNER): tt, ff_cold, ss_cold, ff_hot, tt, ff_cold,
ss_hot, ff_cold (with the bench's T_REL fix), in that order. The divider row at the last
run of each corner with the cells as they are now: tt 0, ss_cold 0, ff_cold 0, ss_hot 2 and
ff_hot 7 wrong periods of 14.
