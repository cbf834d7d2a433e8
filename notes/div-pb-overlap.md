# div: a word with P0 = 0 after one with P0 = 1 counted one more at ss_cold

Symptom: bench div at ss_cold, drive (a) (3.0 GHz), the cells of notes/div-lean-cells.md
(hand run, schematic, 2026-12-21, build/work/div/final/ss_cold): 30 counted 31 (after 27,
written 2.0 ns after DIV) and 28 counted 29 (after 31, written 0.2 ns after DIV); every other
word at ss_cold, and every word at tt, ss_hot and ff_cold, counted right (0 of 14 each).
Both misses are one extra swallow in cell 1 in a period whose P0 went from 1 to 0.
Cause (analysis of the cells; not probed inside the bench's deck, which saves no internal
node): L4's tail is steered by P (to the latch) and PB (into Q4P). PB0 is p_latch's second
inverter after P0, so when P0 falls PB0 rises one loaded inverter later, ~0.1 ns at ss_cold
(P0 carries ~60 fF: cell 1's two 12u steering gates, ~60 um, PB0's inverter). In that gap
both steering switches are off, L4 has no tail, Q4P rises toward VDD (~40 ps time constant)
and reads as Q4 = 1: if cell 1's L1 is transparent then, it holds OUT1 high one period more.
The previous cells had the same order (P0 from p_latch, PB from a small inverter in each
cell) but a slower P0 driver, which left the steering switch on longer.
Fix: P and PB overlap (both high) while they change, by sizing, at the same device count:
P1 and P0 fall slowly (output NMOS 0.5u and 0.75u) and PB's inverter has a strong PMOS (4u,
6u), so PB rises while P is still above the steering switch's threshold; when P rises, PB
falls only after P has passed PB's inverter threshold. Both on is harmless (the dump pulls
Q4P low: Q4 = 0).
Check: bench div at ss_cold with the fix (hand run, schematic, build/work/div/final2/ss_cold):
0 of 14, 30 and 28 right after 27 and 31; the other corners were not rerun with it
(notes/div-status.md).
