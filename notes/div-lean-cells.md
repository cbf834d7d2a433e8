# div: fewer MOS in p_latch, the TSPC cells and the converter (284 to 229)

Cause: the whole loop deck's cost is its device count (kit notes: ~41 us a PSP device a time
point); the divider had 284 MOS: p_latch 68 (static master-slave flops with keepers and a
two-inverter clock), each div23_tspc 48 (static gates before four TSPC latches, a two-inverter
OUT buffer), each div23_cml 36 x 3, cml2cmos 12.

Fix (the leaves, drawn by hand: xschem/p_latch.sch, div23_tspc.sch, div23_cml.sch,
cml2cmos.sch):
- p_latch: one TSPC flop a bit (9 MOS, clocked by DIV alone) and a static output inverter;
  bits 1 and 0 add PB = not P for the CML cells' steering pairs, sized so that P and PB
  overlap while they change (notes/div-pb-overlap.md): 48 MOS.
- div23_tspc: each latch's gate folded into its first stage (a NOR in L1, NANDs in L3 and
  L4), L1 and L2 carry the complement so one inverter gives OUT, which is also the Q2 that L1
  and L3 read: 36 MOS.
- div23_cml: PB is a port from p_latch (cell 1's two copies shared one inverter each before);
  the dummy gate on MIP is a ~14 fF cap_cmim: 33 MOS.
- cml2cmos: the mirrors swapped (INN's side pulls Z up), one output inverter: 10 MOS.
Divider: 48 + 3 x 33 + 10 + 2 x 36 = 229 MOS (the loop deck 55 fewer).

Checks (schematic, 2026-12-21): the drawn leaves' xschem netlists hold the same devices,
nodes, sizes and ports as the sources they replace (tools/check_netlists.py's comparison,
run by hand on each); 20 to 24 ns probes of drive (a)'s deck with the new cells count word
31 right at tt from a 3.9 GHz source and word 29 at ff_cold from 4.9 GHz; bench div at the
five corners: notes/div-status.md. Not run: bench loop with the new cells.
