# divider: status (overwritten as the work goes)

All figures from the schematic (xschem netlists of the leaves drawn by hand), hand runs of
bench/div.py, 2026-12-21, one corner at a time and one ngspice at a time (SIGNOFF_DIR set,
the joined netlist frozen: SIGNOFF_NETLIST), the bias cell in the deck, both drives through
real followers (a: a 3.0 GHz source with the ring's levels, edges and load resistance into
one ef; b: the ring at its top band), the register's delay swept 0.2 to 3 ns word by word,
7 judged words a drive. The machine's load average was 8.7 to 9.6 on 8 cores.

The cells: notes/div-lean-cells.md (229 MOS); run set A before, run set B after the P/PB
overlap sizing of p_latch's bits 1 and 0 (notes/div-pb-overlap.md), otherwise the same.

| corner | run set | top band | errors a | errors b | ck_pp_v | div_mw | delays (ns) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | A | 3.9128 GHz | 0 of 7 | 0 of 7 | 0.3978 | 8.043 | 0.206 to 3.007 | 621 |
| ss_hot | A | 3.0645 GHz | 0 of 7 | 0 of 7 | 0.3392 | 5.637 | 0.211 to 3.016 | 574 |
| ff_cold | A | 4.9075 GHz | 0 of 7 | 0 of 7 | 0.4222 | 10.833 | 0.203 to 3.005 | 746 |
| ss_cold | A | 3.3597 GHz | 2 of 7 | 0 of 7 | 0.3613 | 6.061 | 0.210 to 3.014 | 651 |
| ff_hot | A | 4.4135 GHz | bench error | 0 of 7 | - | - | - | 572 (failed) |
| tt | B | 3.9128 GHz | 0 of 7 | 0 of 7 | 0.3978 | 8.043 | 0.207 to 3.007 | 596 |
| ss_cold | B | 3.3597 GHz | 0 of 7 | 0 of 7 | 0.3612 | 6.058 | 0.210 to 3.014 | 753 |

- ss_cold, set A: 30 counted 31 and 28 counted 29, both after a word with P0 = 1
  (notes/div-pb-overlap.md); set B counts both right (27, 30, 31, 28, 16, 29, 27 and 29, 31,
  16, 28, 30, 27, 29). ss_hot, ff_cold and ff_hot were run with set A only (tt with both); set B's change
  is the output inverters' sizes of bits 1 and 0 (not rerun there).
- ff_hot, set A: drive (a) "DONE never rose (5 DIV edges)", cell 1's weak state after
  power-on (notes/div-ffhot.md); drive (b) counted every word right (29, 31, 16, 28, 30, 27,
  29; 31 and 27 written 0.2 ns after DIV). The divider row stays unmet at ff_hot.
- Input common mode over the first and last judged period: 0.855 to 0.956 V over the corners;
  it moves by at most 10 mV between them (T_RESET 5 ns).
- Time points and CPU: drive (a) 14,771 to 14,818 points at 12.1 to 13.9 ms, drive (b) 12,812
  to 18,593 points at 27.6 to 31.2 ms (notes/div-cpu.md).
Run folders: build/work/div/final/CORNER (set A), build/work/div/final2/CORNER (set B).
