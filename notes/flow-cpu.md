# flow: the bench's CPU is over its budget

Of the 200 CPU minutes that CI is to stay within, bench flow's share is 10. The flow run of
2026-12-21 09:58 UTC (build/work/flow/b1, two threads, the settings of flow/config.mk and
flow/post_cts.tcl as they are here) took, in CPU seconds (user + system, from each ORFS
step's log): synthesis 131, floorplan 39, placement 356 (global placement 190), clock tree
with its repair 135, global routing 722 (its pin access 354 s of wall time), detailed
routing 6,687 (72 minutes of wall time, 0 violations left), fill, final report and
extraction 157: 8,227 CPU seconds (137 minutes) for the ORFS steps alone, before the sign-off
timing (about 30 s) and the kit's DRC deck.

## Cause

The logic maps to 13,324 cells in that run's synthesis (172,900 um2 of cells, 916 flops): the FREQ clamp's two
multipliers, the peak multiplier, the 256-bit TRIM table with its read multiplexer, and the
arithmetic of mash2, tri_gen, ssc_calc and band_search. The router's time goes with the nets
(15,800) and the pins; the repair's with the paths that cannot close (notes/flow-slow-corner-setup.md).

## What was done in the flow

- The floorplan's repair of synthesis's buffers is skipped (REMOVE_ABC_BUFFERS: they are removed).
- The repair after the tree stops after 300 iterations (it stalls at once on the arithmetic),
  and repairs a quarter of the failing endpoints (TNS_END_PERCENT 25); no second repair after
  global routing (SKIP_INCREMENTAL_REPAIR).
- Tracks on the cells' grid (flow/tracks.tcl) and a layer adjustment of 0.3 (flow/fastroute.tcl).

## Open

Not within budget. The largest parts left are the detailed router and the global router's
pin access; the logic's size is the lever (a smaller clamp, the TRIM table's read path), and
the setup misses, which make the repair and the router work on paths that cannot close.

## Run r1 (the pipelined logic)

The flow run of 2026-12-21 14:15 UTC (build/work/flow/r1, two threads, rtl/, flow/config.mk and
flow/constraint.sdc of notes/rtl-div-timing.md; results in notes/flow-routed.md) took, in CPU
seconds (user + system, from each ORFS step's log; the run before in brackets): synthesis 100
(131), floorplan 29 (39), placement 250 (356; global placement 132), clock tree with its repair
356 (135; the repair alone 117 s of wall time, its full 300 iterations), global routing 599
(722; its pin access 233 s of wall time), detailed routing 6,178 (6,687; 63 minutes of wall
time, seven passes, 0 violations left), filler, metal fill, final report and extraction 123
(157): 7,636 CPU seconds (127 minutes) for the ORFS steps. The whole of flow/flow.tcl, the two
sign-off timing sessions included, took 7,696 CPU seconds and 78.8 minutes of wall time
(/usr/bin/time). The kit's DRC deck on the routed GDS (one thread) took 3,126 s of wall time
(build/work/flow/j1/drc.log): its main table 707 s, density 72 s and its extra rules
(sg13g2_maximal) 2,334 s; the extra rules' process had 1,854 CPU seconds at 31 minutes (ps),
about one CPU second a second.

The flow alone is about 13 times bench flow's share of 10 CPU minutes, about 18 times with the
DRC deck; the detailed router is 81% of the ORFS steps.
The machine was shared (load average 6 to 10 on 8 cores), which lengthens the wall times more
than the CPU seconds.
