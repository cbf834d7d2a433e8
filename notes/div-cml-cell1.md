# div: cell 1 too slow at the top band; cell 2 a full copy; VREF (design review T3)

Symptom: bench div from the ring's top band: words 27 and 31 one input period long at tt
(3.92 GHz), every word wrong at ff_cold (4.75 GHz). A cell-pair probe (cells 1 and 2 alone,
MI of cell 2 high, P1 P0 swept, clock 0.4 V differential peak-to-peak at VCM from the bias
cell; hand decks in build/work/ringdiv/cell, schematic) with the first cut's cell at
ff_cold, 4.7 GHz, P = 01 counted 6 for 5: OUT1's edges came at the end of L2's transparent
half period (0.47 of an input period after the clock edge) and OUT1 glitched after the
swallow, so cell 1 swallowed an extra period.

Attempt 1 (not kept): a new leaf at half scale with 4u data and hold devices, 6u clock
devices, tails m=8 and a VREF replica of the latch stack (tail, clock devices on CKP and
CKN, data device at VDD), cell 1 as m=2 on the instance. Two faults: ngspice's m on the
subcircuit instance replaced the kit devices' own m (the tails carried one unit: the cell
drew 0.46 mA), and with cell 1 as two instances in parallel the narrow stack starved (tail
node 0.14 V, /2 failing at tt, 4.0 GHz). Dropped in the time box.

Attempt 2 (not kept): the first cut's leaf with half the load (rppd l=2.4u) and 12-unit
tails as both cells: ff_cold 4.7 GHz right at every P, but at tt 3.8 GHz cell 2 ran free
(OUT2 at half the input rate whatever P): its clock, OUT1, too small a swing for it.

Fix (kept): the leaf stays the first cut's cell, which is now cell 2; cell 1 is two leaves in
parallel (spice/divider.spice, XD1A and XD1B): half the load resistance and twice the tails
and devices of cell 2, so cell 2 is cell 1 at half scale and its clock gates are half as
heavy a load on OUT1. Probe, both cells, P = 11, 01, 10, 00: right at tt 3.8 GHz and at
ff_cold 4.7 GHz. Bench div at tt (hand run, schematic, 2026-12-21): 0 errors of 14 (3.000
GHz: 7; the ring's top band, 3.874 GHz: 7, words 27 and 31 included).

Not done: VREF is still the first cut's replica (one load at two saturated units), not a
copy of the latches' triode tails; the leaf's own sizes are unchanged. Cell 1's clock gates
(~120 fF a side) set the followers' load (notes/ring-followers-load.md). Divider power 7.8
mW at tt (VDD current over the judged periods), over the plan's 7 mW line.
