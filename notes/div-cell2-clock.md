# div: at 1.14 V and 125 C cell 2's clock sits too high (open)

Symptom: bench div on the threshold-following VCM (notes/div-ffhot.md), drive (a) (3.0 GHz),
at two crossings of signoff/crossings.toml (schematic, notes/crossings.md run 5): ss_bcs_hot
miscounts every word (27 as 22, 16 as 10, ...) and ff_hot_lowv counts every word with P0 = 1
one input period long (27 as 28, 31 as 32, 29 as 30). Both are at VDD 1.14 V and 125 C; the
sign-off corner there, ss_hot (wcs resistors), counts every word.

Probes (schematic; copies of the bench's drive (a) deck at the corner with the ratio register
replaced by a held word and cells 1 and 2's inner nodes saved, 2026-12-21, run folders
build/work/cross2/pr/{sbh16,sbh28,fhl29}):
- ss_bcs_hot, word 16, 15 ns: counted 16; word 28, 45 ns: 27 (start-up), 28, 28, 28, but from
  ~23 ns cell 2's output period falls from 4 input periods to 3, 1, 3, 1 and then 2: cell 2
  follows its clock (cell 1's output O1) instead of dividing it, and its L1's swing shrinks
  (Q1P 0.69 to 1.04 V over 5 to 15 ns, 0.79 to 0.97 V over 30 to 45 ns). O1: 0.73 to 1.08 V,
  common mode 0.92 V (0.81 VDD); cell 2's tail nodes 0.20 to 0.26 V.
- ff_hot_lowv, word 29, 35 ns: 29, 30, 30. Cell 1 swallows twice in a DIV period (two O1
  periods of 3): its modulus input MO2 (cell 2's L3) moves while O1 holds L3 and stays high
  1.2 ns, into cell 1's next sampling window. O1's common mode 0.89 V (0.78 VDD).
- The same decks with cell 2's clock moved 0.1 V down by a behavioural source in a copy of
  the divider (diagnosis only, build/work/cross2/pr/{fhl29s10,sbh28s10}): word 29 at
  ff_hot_lowv 29, 29, 29; word 28 at ss_bcs_hot 28 four times, cell 2's output 4 input
  periods throughout. The sources also take cell 2's clock-gate load off O1; attempt 1
  below, with that load in place, gives the same held-word counts.
Cause: cell 2's clock is cell 1's output, DC-coupled, at VDD less ~0.22 to 0.25 V: on 1.14 V
at 125 C that leaves both of cell 2's clock switches on (as cell 1's clock at 0.75 VDD did at
ff_hot), so L3 lets MO2 through in hold (ff) and the latch pair slides into following its
clock (ss). That the bcs resistors tip ss at 125 C over (not ss_hot) is analysis, not probed:
IT_CML goes as 1/rppd, so the tails carry ~22% more current at bcs through the same clock
levels.

Attempt 1 (not kept): cell 1 on its own supply, VD1, through a rppd of 4 x (4u x 1u) from
VDD in spice/divider.spice, which lowers cell 1's loads and so cell 2's clock by the drop
(VD1 63 to 68 mV under VDD in the probes; O1's common mode 0.87 V at ss_bcs_hot, 0.83 V at
ff_hot_lowv). Probes: word 29 at ff_hot_lowv 29, 29, 29; word 28 at ss_bcs_hot 28 four
times (build/work/cross2/pr/{fhl29r,sbh28r}). Bench div (signoff sim, schematic, run folders
build/work/cross2/fix/CORNER): ff_hot_lowv drive (a) 0 of 7 (was 4), drive (b) "DONE never
rose" (cpu_s 373, failed); ss_bcs_hot drive (a) 2 of 7 (was 7: 30 as 29 after 27, 28 as 29
after 31, the P0 fault of notes/div-pb-gap-bcs.md), drive (b) "DONE never rose" (cpu_s 374,
failed). Reverted: it closes neither crossing (drive (b) stalls for another cause,
notes/div-top-band-lowv.md), it was not run at the five sign-off corners, and a kit resistor
in the divider's hand-written level is read as a leaf cell by the area table of
tools/plots.py (level_instances gives rppd: 1, which has no netlist).
Fix: not built. The probes say cell 2's clock wants to sit ~0.1 V lower than O1's common
mode at 1.14 V and 125 C; where that drop lives (a leaf of its own, or cell 1's loads) is
open.
