# flow: the routed logic misses setup at the slow corner on the FREQ clamp

Run r1 (build/work/flow/r1, 2026-12-21): `tclsh flow/flow.tcl build/work/flow/r1` with two
threads (FLOW_CORES=2) on the pipelined cut of rtl/ and its flow/config.mk and
flow/constraint.sdc (DIV 3.25 ns, locked bound 5.49 ns; notes/rtl-div-timing.md). That cut has
since been withdrawn (it delayed the model's cold lock at ff_hot), so these figures are of a
logic that is not the present one; they are kept as the record of what the routed flow does
with the modulator's paths pipelined, then
`python3 bench/flow.py --flow-dir build/work/flow/r1` (run folder build/work/flow/j1), which read
the flow's figures and ran the kit's DRC deck on the routed GDS. The bench's process was
stopped during the DRC (every bench/flow.py process on the machine was killed to free its cores
for a CI run; its DRC child went on to its end), so it printed nothing; the figures below
are read from the run folders with bench/flow.py's own functions (read_results, drc_reports),
called by hand, not printed by a bench run. Every figure below is from the extracted layout
(6_final.odb with its OpenRCX 6_final.spef) unless it says otherwise.

## Figures

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack (recovery included) | -1.5325 ns (TNS -7.91 ns, 6 endpoints) | +2.2071 ns |
| worst hold slack (removal included) | +0.0907 ns (pwdata to regs' HALF) | +0.0738 ns (nw_mid to n_word) |
| slew, capacitance, fanout violations | 0, 0, 0 | 0, 0, 0 |
| check_setup lines | 0 | 0 |
| P after the DIV pin, earliest to latest (bounds 0.2 and 3 ns) | 0.94 to 1.07 ns | 0.43 to 0.49 ns |

Detailed router: 0 violations left (5,346 after its first pass, 0 after its seventh).
Instances 14,705 (finish__design__instance__count__stdcell: 1,049 flops, 9,997 combinational
cells, 478 inverters, 2,889 buffers from the timing repairs, 291 clock buffers and inverters, 1
antenna diode; the 57,153 filler cells are not in this count), core area 395,764 um2 (die 666 x
666 um), cells 196,108 um2.

Kit DRC (run_drc.py, default rules with density, one thread) on 6_final.gds: 5 markers, all
global density minimums (35%): Activ 28.7% (AFil.g), Metal1 23.9% (M1.j), Metal2 18.2%,
Metal3 19.8%, Metal4 30.9% (M2.j to M4.j); Metal5 36.2%, TopMetal1 35.6%, TopMetal2 35.1% and
GatPoly 17.3% meet. The main table and the kit's extra rules (sg13g2_maximal) found none. Wall
time 3,126 s (52 minutes): main table 707 s, density 72 s, extra rules 2,334 s.

Every DIV path meets at slow: worst +0.80 ns in the DIV clock's group (cdc_cfg seen to q),
mash2 p +0.81 ns, +2.35 ns on the paths under the locked bound (set_max_delay). The
modulator's arithmetic, the search and the divider, which failed in the previous cut's routed
layout (notes/flow-slow-corner-setup.md), now meet.

## What failed

Setup at slow, REF, the APB transfer's two cycles (20 ns), all from PWDATA through regs' FREQ
clamp: u_regs/freq[18] -1.53 ns, freq[13] -1.51, freq[7] -1.48, freq[2] -1.46, freq[8] -1.43,
and the PSLVERR port -0.49 ns. The worst path (pwdata[5] to freq[18]): input at 3.00 ns, the
clamp's logic to u_regs/_11062_ at 16.50 ns, then 38 buf_1 cells in series, each with one
load (u_regs/rebuffer6763 down to rebuffer6727, then rebuffer6680), 16.50 to 21.08 ns, then
four gates to the D pin at 21.90 ns against 20.37 ns required. PSLVERR's path leaves the same
net at _11062_ (the net has two loads: the chain and PSLVERR's branch) and is the clamp's own
depth, 17.44 ns against 16.95 ns.

## Cause

1. The chain. The 134 cells named rebuffer* are the buffers that the repair after the tree
   (flow/post_cts.tcl, repair_timing, 300 iterations) inserted: its log counts 134 inserted,
   and the hold repair's 10 are named hold*. The chain's 38 cells lie in a box of 29 x 30 um
   (x 185.3 to 214.1 um, y 336.4 to 366.7 um, 6_final.odb), so they are a delay, not repeaters
   on a long wire. The repair started with one failing endpoint (PSLVERR, -1.10 ns with
   placement parasitics), reached -0.227 ns at iteration 290 and ended at its limit of 300 at
   -0.442 ns with 6 failing endpoints, worse than at iteration 290 (4_1_cts.log).
   By-hand STA at slow on the same run's tree stage (4_cts.odb, placement parasitics;
   build/work/flow/r1_sta/nochain.tcl): with the chain, freq[18] -1.25 ns and PSLVERR -0.57 ns;
   with the 38 cells taken out of a copy in memory and freq's branch wired back to
   _11062_, freq[18] +2.69 ns and PSLVERR alone fails (-0.57 ns); at fast, hold on the FREQ
   registers stays met without the chain (+0.14 ns and up; worst hold +0.067 ns either way).
2. PSLVERR: the clamp's lower bound 448 D + 448 D^2 + 448 D^3 (two multipliers in series) and
   its comparison, from PADDR and PWDATA, in the two REF cycles of the APB transfer. The check
   of the synthesised netlist had it at +0.68 ns (ideal clocks, no wires; run s10 of
   notes/rtl-div-timing.md); the routed layout is 1.17 ns lower.
3. Density: ORFS's metal fill (the platform's fill list) has no Activ fill, and put no
   Metal1 fill in this block (0 shapes: its 2 x 5 um shape finds no room among the cells'
   Metal1); its Metal2 to Metal4 fill (running totals of 3,677, 8,237 and 21,052 shapes after
   each layer, 6_1_fill.log) leaves those layers under 35% over the block.

## Fix (open: not made in this run)

- flow/post_cts.tcl: a repair that does not leave the FREQ branch behind a delay chain (for
  example its move sequence without the buffering move, or a setup margin so that the repair's
  last state is not its worst); no such run was made.
- rtl/regs.sv: the clamp's bound computed into a register after each write of DEPTH or SSC_EN
  (notes/flow-slow-corner-setup.md, Fix), which would take the multipliers off the APB path
  (PSLVERR -0.49 ns); not made or run.
- Density: Activ and Metal1 to Metal4 fill that reaches 35% over the block; not examined
  here.

## Run time

Wall time 78.8 minutes for flow/flow.tcl (14:15 to 15:34 UTC), 7,696 CPU seconds (user 7,556.5 +
system 139.5, /usr/bin/time over the whole run, both sign-off timing sessions included). ORFS
steps by their logs: notes/flow-cpu.md. The kit's DRC deck: 3,126 s of wall time on one
thread (above); its extra rules alone 39 minutes.
