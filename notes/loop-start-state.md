# loop: two faults of the bench's start state (found in the main runs of 2026-12-20)

Bench: bench/loop.py, tt, schematic. Runs: the main runs in build/work/loop/tt (copied to
scratch folders) and a 160 ns copy of the main deck saving the detector and pump nodes.

1. **VT was never held.** The hold switch and the `.ic` named the pump node `xtop.vt`, but VT
   is a port of the level `sculptspread`, so inside it the node is the top-level net (`vtx`
   in the deck); `xtop.vt` was a new, unconnected node. Only N1 and VTR were held; VT, between
   them, was pulled by the pump through R1 and R3. Fix: the hold and `.ic` name `vtx`.
2. **The detector started wrapped.** Before the reference train, the divided edges come with
   no reference edge, so the first of them (28.6 ns) set DN and nothing reset it. The train's
   first edge then only reset that stale DN, and every divided edge after it set DN until the
   next reference edge: the detector read the divider 9.6 ns early (DN high 9.7 ns of each
   10 ns, UP only the 0.15 ns reset overlap), the opposite of the 0.44 ns lag the bench set
   up. Fix: one more lone reference edge 1 ns after the last divided edge before the train
   (the filter still held), so the detector is clear and the train's first edge pairs with
   the next divided edge.
3. With both fixed, the pump was still idle at the start: notes/pump-startup.md.

## The runs (bench/loop.py at tt, schematic, 0.69 us after the reference starts)

| run | start | locked | ring against 29.6 x 100 MHz | 32-cycle mean: final, largest distance from it |
|---|---|---|---|---|
| hand run, both faults above and the idle pump | 0.425 ns lead, DN stale | 0 | -498 ppm | 523 ps, 354 ps |
| hand run, both fixed, PG held | 0.425 ns lead (100 ps short of the zero-charge offset) | 0 | -159 ppm | 494 ps, 89 ps (still in the slow tail) |
| CI of 42489fb (`signoff run`), reference from 105 ns | 529 ps lead, the measured zero-charge offset | 1 | +0.35 ppm | 502 ps, 36.7 ps |

The detector's zero-charge offset (529 ps at tt) is the bleed's 425 ps plus ~100 ps of the
pump's own imbalance (-67 fC a cycle at zero offset, bench/detpump.py): started at the bleed's
offset, the loop spent the whole run in the tail set by the zero (R1 C1 = 270 ns).
