# div: at ff_hot the 3.0 GHz drive leaves cell 1 in a weak state (open)

Symptom: bench div at ff_hot, drive (a) (3.0 GHz source through one ef): "DONE never rose";
one DIV edge at 0.9 ns, then none (notes/div-converter.md). Drive (b) (the ring's top band,
4.4 GHz) counts every word right.

What the probes show (schematic; 6 to 16 ns decks of drive (a) with one word held, the
bias cell in the deck, run folders build/work/div/probe/*, 2026-12-21):
- Cells as they are (VREF-based L1, tails m=6), word 16, 10 ns: from ~1.3 ns cell 1's latch
  L1 does not decide (Q1P and Q1N both 0.88 to 0.96 V), OUT1P 0.75 to 0.88 V and OUT1N 0.98
  to 1.11 V beside VREF (0.95 to 1.02 V). No DIV edge after 0.92 ns.
- The node voltages of cell 1 at ff_hot: clock common mode 0.97 to 1.00 V (VCM is 0.75 VDD
  from the bias cell), clock 0.45 V pp differential; tail node T1 0.30 to 0.33 V, the data
  pair's source 0.37 to 0.54 V. The clock switch that should be off has ~0.5 V of gate drive
  above a threshold near 0.35 V, so both switches conduct and the clock steers a latch only
  partly: the tail (6 units in triode) sinks what the loads pass, and the tail node sits
  where the data pair puts it, under both clock levels.
Cause (analysis from these probes): the clock's common mode is too high for the latch stack
on 1.26 V. With the tail node pinned low, a latch in its balanced state lowers its data pair's
source further, which keeps both clock switches on: the balanced (weak) state sustains itself,
and at 3.0 GHz nothing kicks cell 1 out of it. At the ring's 4.4 GHz the cell still divides
(near twice its own oscillation rate, where a weakly clocked divider locks best).

Attempts (none kept):
1. L1 made differential (OUTP in place of VREF on the false side, the Q4P device three times
   as wide for the swallow): the weak state is gone, but cell 1 then runs at its own rate (one
   OUT1 period per input period in most periods) and DIV counts 3, 10, 6, 7, 6 for word 16
   (ff_hot, 12 ns). At tt (3.9 GHz, word 31) and ff_cold (4.9 GHz, word 29) it counts right.
2. Saturated tails (m=3, VREF replica at half a tail): cell 1 divides by 2 at ff_hot (OUT1
   +-0.23 V), but cell 2, clocked by cell 1's output at a common mode of 1.08 V, stays
   balanced; m=4 leaves cell 1 balanced too; cell 2 at m=2 or 3, DC- or AC-coupled, balanced.
3. The clock's common mode lowered inside the divider (cell 1's clock through 1 pF with
   2.5 kOhm to VC1, cell 2's through 384 fF with 5 kOhm to VC2, tails m=6): with ideal
   references VC1 = 0.65 VDD and VC2 = 0.70 VDD word 27 counts right at ff_hot and ss_cold
   (3.0 GHz). With an rppd ladder (0.67 and 0.73 VDD at DC) the probes count right at ff_hot
   (3.0 GHz), ss_cold (3.0), tt (3.9), ff_cold (4.9 and 3.0) but cell 2 oscillates on its own
   at ss_hot (3.07 GHz); ss_cold at 0.62 VDD starts late with the tail node at 0.02 to 0.09 V,
   ff_hot at 0.635 VDD with 0.5 pF coupling does not divide. The window is a few percent of
   VDD wide and a ratio of VDD does not follow the threshold. A threshold-following VC1 (an
   NMOS diode on an rppd, one MOS) gave 0.59 VDD at ff_hot and 0.70 VDD at ss_cold at DC but
   settled too slowly in the bench's start-up (0.55 and 0.65 VDD at 20 ns); not pursued.

Fix proposed, not built: bias each CML cell's clock at a level that follows the threshold (a
replica of a clock switch on a tail at its target node), not at 0.75 VDD: cell 1's from the
bias cell's VCM (a file of the bias block), cell 2's through an AC coupling inside the divider
to the same kind of reference. The divider row stays unmet at ff_hot until then.
