# rtl: the modulator's arithmetic and the search's target missed setup at the slow corner

Check: ORFS's step synth alone on flow/config.mk (Yosys read_slang, the flow's own synthesis),
then OpenSTA on its 1_synth.odb with flow/constraint.sdc, ideal clocks and no wire loads, one
Liberty corner at a time (`flow/synth_sta.tcl`; slow 1.08 V 125 C, fast 1.32 V -40 C). It reads
the logic's depth before a flow run; it is not the routed layout's timing. On the previous cut,
the routed layout of notes/flow-slow-corner-setup.md was 0.2 to 0.8 ns better than this check
on tri_gen, mash2 and band_search (the repair resized them) and 1.9 ns worse on PSLVERR (-1.55
against +0.34 ns). Figures below are worst setup slack over the flops' D pins and the APB and P
output ports; the reset's recovery is left out (its net is buffered at placement, not in
synthesis). All runs in build/work/sta/.

## What failed

The previous cut of rtl/ (run base; DIV 3.37 ns, locked bound 5.68 ns as the SDC then had
them): worst data setup slack -5.47 ns at slow (tri_gen off), +0.96 ns at fast. By family at
slow: tri_gen off -5.47, mash2 p -4.56, band_search err -3.13, pos -2.73, trial -2.68,
mash2 carry2_d -2.58, acc2 -2.53, acc1 -2.16, band_search cnt -0.52; 916 flops, 13,424
cells, 174,675 um2. The same netlist with the SDC's new periods (3.25 ns, 5.49 ns; run
base/np): -5.66 ns at slow (tri_gen off; mash2 p -4.75), +0.77 ns at fast.

## Cause

1. Single-cycle chains (notes/flow-slow-corner-setup.md): tri_gen's remainder step, compare,
   step increment and 25-bit add/subtract in one DIV cycle; mash2's freq - spread_off before
   its two accumulators in series; the peak multiplier in front of the search's target.
2. The mapping. ABC maps the flattened logic as one block for its slowest path, which is the
   FREQ clamp's (about 15 ns at slow, REF, two cycles), and recovers area on every path
   shorter than that. Every DIV adder came out rippling: mash2's 20-bit acc1 + F alone took
   7.7 ns at slow (0.37 ns a bit), against the 5.49 ns that the locked DIV period allows.
   Lowering ABC's target (ABC_CLOCK_PERIOD_IN_PS 2500, run s6) changed none of mash2's paths.
3. Kept modules then hid constants across their ports: mash2's spread_off, tied to 0 in
   sculpt_logic, still had its 25-bit subtraction inside mash2 in front of the accumulators
   (runs s3_keep to s9), and 12 flops held constants. mash2 alone, with the word taken as
   freq, maps to a 3.4 ns path at slow (build/work/mq).

## Fix

- tri_gen: whether a step is q + 1 is decided one edge ahead (extra_r), with the remainder
  accumulator one step ahead; the add/subtract takes the extra LSB as its carry-in; off is 19
  bits (off <= peak < 2^19). Same offsets at every edge from reset, load and run low
  (400,000 edges against the previous source in Icarus, random loads and run toggles, 0
  mismatches; build/work/eq).
- sculpt_logic: N - off registered in three DIV cycles of 9, 9 and 7 bits (n_word, nw_*),
  mash2 fed with it and spread_off = 0: the spread reaches the modulator three DIV cycles
  later, a new N three cycles after its bundle.
- mash2: stage 2 from acc1 + acc2 + F (one carry-save row and a 22-bit addition) beside
  stage 1, c2 = (c1 + c2) - c1; the same P at every edge (300,000 edges against the previous
  source with random words, offsets and holds, 0 mismatches).
- ssc_calc: peak = (N x DEPTH) >> 16 is its register, formed by shift and add over 10 REF
  cycles (it changes only on a write; it stays at its old value until the product is
  complete); the division reads its dividend from peak and restarts on a new product.
  Settled peak, q, r and valid as the previous source for random N, DEPTH and HALF (300,000
  cycles, 0 mismatches). band_search: the target tgt16 is a register.
- sculpt_logic: regs, ssc_calc, band_search, tri_gen and mash2 keep their own hierarchy in
  synthesis (`(* keep_hierarchy *)` on the instances), so ABC maps each for its own critical
  path; the SDC's sets name their flops with '/'. flow/config.mk: SYNTH_OPT_HIER = 1 (Yosys
  synth -hieropt), so that constants still cross the kept modules' ports.
- flow/constraint.sdc: DIV at the ring's top band over 16 at ff_cold from bench osc's
  f_top_ghz 4.911 GHz (schematic), 307 MHz: 3.25 ns (was 3.37); the locked bound 27 ring
  periods at that band, 5.49 ns (was 5.68).

| run | change | slow data slack (ns) | worst at slow | fast (ns) | flops | area (um2) |
|---|---|---|---|---|---|---|
| base | the previous cut, old SDC | -5.47 | tri_gen off | +0.96 | 916 | 174,675 |
| s1 | tri_gen, n_word (one cycle), peak, tgt16; new SDC | -4.58 | mash2 p | +1.25 | 985 | 170,924 |
| s2 | tri_gen's extra_r in place of a 19-bit step register | -4.28 | mash2 p | +1.35 | 966 | 170,223 |
| s3_keep | mash2 and tri_gen kept | -2.39 | n_word | +2.17 | 966 | 177,499 |
| s4 | n_word in three cycles; peak in ssc_calc; regs, ssc_calc, band_search kept | -1.29 | mash2 p | +2.42 | 1025 | 187,995 |
| s5 | mash2's carry-save stage 2 | +0.031 | mash2 p | +2.42 | 1025 | 190,520 |
| s6 | s5 with regs flattened and ABC at 2500 ps | +0.031 | mash2 p (pslverr +0.055) | +2.45 | 1000 | 183,317 |
| s7 | s5 with ssc_calc's dividend read from peak_d (no shift register) | +0.031 | mash2 p | +2.42 | 1006 | 191,772 |
| s8 | peak by shift and add over 10 REF cycles, not a 25 x 10 multiplier | +0.031 | mash2 p | +2.42 | 1080 | 181,330 |
| s9 | the division restarted by a new product, peak_d gone | +0.031 | mash2 p | +2.42 | 1061 | 181,472 |
| s10 | s9 with SYNTH_OPT_HIER = 1 (this cut) | +0.680 | pslverr (mash2 p +1.81, DIV worst cdc_cfg q +1.35) | +2.42 | 1049 | 179,242 |

Run s11 is s10 from flow/config.mk as it now stands (SYNTH_OPT_HIER there, not on the command
line): the same figures at both corners.

Run s10 has 13,135 cells (base 13,424). At fast the worst hold slack is -0.11 ns, P's early
bound of 0.2 ns against ideal clocks (the same in run base; the clock tree's latency meets it
in the routed layout, +0.056 ns); at slow +0.033 ns. Each run's synthesis took 103 to 115 CPU
seconds and each STA corner 3 to 4.

## Behaviour

Bench rtl on this cut (build/work/rtl/r5): checks = 164, failures = 0, cpu_s = 99. Against
run r2 (tri_gen, peak and tgt16 as here, the word in one DIV cycle, mash2 as before; 164
checks, 0 failures) only measured values moved: the spread depth at 2.960 GHz 0.501 to 0.528%
and at 2.990 GHz 0.470 to 0.496% (one step of the 128-cycle means, 1/128 of a ratio, with the
triangle two DIV cycles later), VT at +2% drift 0.541 to 0.532 V. The previous cut itself was
not run through bench rtl here.

Bench model at tt, the model co-simulating the logic, run on this cut (build/work/model/tt2,
cpu_s 389) and on the previous cut's rtl/ in the same tree (build/work/model/tt_head, cpu_s
353): lock_us 7.100 both, bandwidth 4.263 to 4.667 MHz both, rj_ps 10.216 both; spread_pct
0.5094 to 0.5069, tri_nonlin_pct 2.895 to 2.714, track_err_ps 16.91 to 18.03. Both runs are the
model fitted to the schematic netlists of this tree.

## Open

- The planted first-order patch applies to mash2 with fuzz 2 (stage 2's line above its hunk
  changed); it is still caught.
- The FREQ clamp's PSLVERR path (REF, two cycles) is the worst at slow, +0.68 ns at synthesis
  with regs kept (+0.06 flattened, run s6); it was -1.55 ns in the previous cut's routed
  layout, 1.9 ns under this check.
- No flow run: the figures are the synthesis check's only.
- Size: cells 13,424 to 13,135, area +2.6%, flops 916 to 1049 (the word's three cycles 65,
  the serial product 74 and peak 19, tgt16 11, cdc_cfg +6; tri_gen -4, ssc_calc's dividend
  -19 and peak_d -19). Six flops still hold a constant (tgt16[10:9], ssc_calc's
  m_freq[24:21]: run s10's D pins with no timed path, beside the two reset synchronisers'
  first flops). The clamp's two multipliers in regs are the largest arithmetic left.
- flow/synth_sta.tcl is run by hand (the commands in its header); it has no make target.

## Withdrawn: the pipelined cut moved a model row

The cut above (tri_gen, mash2's second stage beside the first, N - off in three DIV cycles,
ssc_calc's serial product, band_search's registered target, the kept modules) passed bench
rtl (164 checks, 0 failures) and bench model at tt, but in the CI run of commit d9ae082 bench
model's cold start at 2.960 GHz at ff_hot locked only after 45.3 us (limit 15; row
cold_lock), against 7.11 us with the previous rtl/. Hand reruns of bench model at ff_hot with
that run's own netlist and header: 45.30 us with this cut and the previous model/, 7.11 us
with the previous rtl/ and the present model/, so the logic is the cause, not the model's
changes. The other two carriers at ff_hot and every carrier at the other corners locked in
about 7.1 us. Not yet found which of the changes delays the lock (the 38 us extra is about six
of WAIT_LOCK's 6.4 us time-outs; the three-cycle N - off word, which a stage may take
mid-change while N moves, is the first suspect). rtl/ is back to the previous cut; the SDC
keeps only the corrected DIV period (3.25 ns) and locked bound (5.49 ns). Next: find the
cause in bench rtl (a cold start with the carrier and corner of that run's search), then
take the cut again.
