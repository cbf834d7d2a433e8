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
