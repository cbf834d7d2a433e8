# div: with bcs resistors at ss the P0/PB0 gap swallows again (open)

Symptom: bench div at ss_bcs_cold (signoff/crossings.toml; schematic; notes/crossings.md runs
1 and 5, the same three words on both bias cells): 30 counted 31 after 27, 28 counted 29 after
31 (drive a, 3.0 GHz), 16 counted 17 after 31 (drive b, the ring at 4.49 GHz): every word with
P0 = 0 after one with P0 = 1, one input period long, and no other word. ss_bcs_hot with
attempt 1 of notes/div-cell2-clock.md missed at the same two transitions (30 as 29 after 27,
28 as 29 after 31), each with an extra cell 1 swallow (an OUT1 period of 3) just after the DIV
edge (read from the bench's saved outputs; in the first, cell 2's swallow was missing too).
It is the failure of notes/div-pb-overlap.md, which the P/PB overlap sizing of p_latch fixed
at ss_cold (wcs resistors).

Probe (schematic; a copy of ss_bcs_cold's drive (a) deck to 22.5 ns with cell 1's inner
nodes saved, run folder build/work/cross2/pr/sbc_p0, 2026-12-21), at the DIV edge (20.40 ns)
that loads 30 after 27: P0 falls from 1.14 to 0.13 V over 20.6 to 21.0 ns and crosses 0.57 V
(VDD/2) at 20.792 ns; PB0 crosses 0.57 V rising only at 20.915 ns. In between neither
steering switch of L4 conducts: L4's tail node falls to 0.000 V and Q4P rises from 0.66 to
1.13 V, above VREF (0.87 to 0.95 V) from 20.803 to 20.959 ns by up to 0.18 V, so L1 reads
Q4 = 1 and holds OUT1 high one input period more (OUT1 high from 20.62 to 21.27 ns, two
input periods).
Cause: the overlap that p_latch's sizing gives P0 and PB0 (PB rises while P is still above
the steering switch's threshold) does not hold at ss, 1.14 V, with bcs resistors. Why the
passives matter here is analysis, not probed: in the gap Q4P rises through its rppd load,
~18% lower at bcs (234 against 286 Ohm/sq), so it crosses VREF sooner than at ss_cold.
Fix: not built; p_latch (xschem/p_latch.sch) sets the overlap and is outside the divider
cells changed here.
