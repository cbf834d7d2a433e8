# flow: the logic misses setup at the slow corner

Bench flow (`bench/flow.py`: flow/flow.tcl through the kit's ORFS, then the sign-off timing on
the routed layout with its OpenRCX parasitics, one Liberty corner loaded at a time; SDC
`flow/constraint.sdc`).

## What failed

Setup at the slow corner (sg13g2_stdcell_slow_1p08V_125C, 5% derate). The routed layout of
the flow run of 2026-12-21 09:58 UTC (build/work/flow/b1; its sign-off timing run by hand
with flow/flow.tcl's session, one corner at a time, 6_final.odb with its OpenRCX 6_final.spef):
worst setup slack -5.06 ns at slow (TNS -159.7 ns, 89 endpoints), +1.17 ns at fast; worst hold
slack +0.003 ns at slow, +0.056 ns at fast; no slew, capacitance or fanout violation, and
check_setup clean at both; P arrives 0.78 to 0.88 ns after the DIV pin at slow (bounds 0.2
and 3 ns); the detailed router left 0 violations. Worst slack by family at slow: tri_gen off
-5.06 (23 endpoints), tri_gen acc -4.07, mash2 p -3.80, mash2 acc2 -2.27, mash2 acc1 -1.84
(DIV, 5.68 ns); band_search -2.89 (40 endpoints), pslverr -1.55 (REF, two cycles for the APB
path).

The same run after the clock tree and its timing repair (4_cts.odb, placement parasitics, by
hand STA, one corner loaded at a time): worst setup slack -5.03 ns at slow (TNS -161 ns), +1.20 ns at fast;
worst hold slack +0.053 ns at fast, +0.072 ns at slow; P's window met (arrival 0.83 to
0.95 ns after the DIV pin at slow, bounds 0.2 and 3 ns). Worst slack by family at slow:
tri_gen off -5.03, tri_gen acc -4.12, mash2 p -3.92, mash2 acc2 -2.35, mash2 acc1 -1.97
(DIV, 5.68 ns); band_search -2.92, pslverr -2.06 (REF). These are the tree stage's figures,
not the routed layout's.

The timing repair after the clock tree stalls at once (its worst slack went from -4.99 to
-4.95 ns over its 300 iterations, 92 failing endpoints to 85): the failing paths are long
chains of arithmetic, not weak drive or long wires. Endpoints failing after placement, by
hand STA at the slow corner with placement parasitics of an earlier run's placed layout (flow
run of 09:28 UTC, build/work/flow/run1, the same synthesis, stopped in its tree stage;
3_place.odb; mash2's path from its synthesised netlist with wire-load estimates). ssc_calc
passes after the tree's repair in the later run:

| endpoints | clock, bound | path |
|---|---|---|
| tri_gen off, acc, k, down | DIV, 5.68 ns | acc + r (12 bits), compare with HALF, q + extra, off +- step (25 bits): about 10.7 ns |
| mash2 acc1, acc2, carry2_d, p | DIV, 5.68 ns | freq - spread_off (25 bits), two 20-bit sums in series, the carries' sum, saturation: about 9.9 ns |
| ssc_calc q, quo, dvd, r, rem, i | REF, 10 ns | peak = (FREQ x DEPTH) >> 16 (a 25 x 10 multiplier) into the restoring division |
| band_search cnt_lo16, cnt_hi16, pos, err, trial, band | REF, 10 ns | the target from FREQ and the same peak multiplier, into the count comparison: about 15 ns |
| pslverr, regs' FREQ | REF, two cycles | the FREQ clamp's lower bound 448 D + 448 D^2 + 448 D^3 (two multipliers in series) and its comparison, from PADDR: about 15.5 ns of logic |

## Cause

rtl/ computes each of these in one clock cycle with no register inside. At the kit's slow
corner (1.08 V, 125 C) a full-adder stage of the mapped logic takes 0.15 to 0.3 ns, so a 25-bit
carry chain with a compare in front, or a multiplier in front of a comparison, is two to three
times what one DIV period at the locked rate (5.68 ns) or one REF period allows.

## Fix (in rtl/, not in the flow)

- tri_gen: register `extra` and the step (q + extra) one cycle ahead (the triangle moves one
  step a DIV cycle; the step of cycle k can be formed in cycle k - 1).
- mash2: register `word` = freq - spread_off (the spread's offset changes once a DIV cycle, so
  a one-cycle delay of the word shifts the triangle by one cycle), and pipeline the second
  stage (the classical pipelined MASH 1-1: the second stage takes the first stage's residue
  one cycle later, the first stage's carry delayed to match).
- regs and ssc_calc, band_search: register `peak` (FREQ x DEPTH >> 16); it changes only on a
  write, and the search and the divider start cycles after it.
- regs: compute the FREQ clamp's lower bound from the stored DEPTH and SSC_EN into a register
  after each write, and judge a write that changes DEPTH or SSC_EN with wait states (PREADY
  low for the cycles the bound takes), or clamp on the following cycle.

The flow's constraints stay as they are: the DIV period of 3.37 ns for the search, 5.68 ns for
the modulator's arithmetic (27 ring periods at the ring's top band), and two REF cycles for
an APB transfer, each argued in `flow/constraint.sdc`.

## Since (a pipelined cut, routed once, then withdrawn)

The fix above was taken into rtl/ with two differences: P keeps its zero latency (mash2's stage 2 is
formed beside stage 1 in carry-save form, not pipelined), and the word N - off is registered in
sculpt_logic in three DIV cycles. The DIV clock is now 3.25 ns and the locked bound 5.49 ns
(bench osc's f_top_ghz 4.911 GHz at ff_cold). The FREQ clamp is unchanged. The cause was also
the mapping: ABC mapped the flattened logic for the clamp's path and left the DIV adders
rippling; five modules are now kept as their own in synthesis, with constants crossing their
ports. Figures are from a synthesis check only (ideal clocks, no wires): notes/rtl-div-timing.md.

That cut was routed once (notes/flow-routed.md: setup -1.53 ns at the slow corner behind the
FREQ clamp, hold met, 5 density errors) and then withdrawn: it delayed the model's cold lock
at 2.960 GHz at ff_hot to 45.3 us (notes/rtl-div-timing.md). rtl/ is the previous cut again;
the SDC keeps the corrected DIV period and locked bound.
