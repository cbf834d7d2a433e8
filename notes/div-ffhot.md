# div: at ff_hot the 3.0 GHz drive left cell 1 in a weak state (fixed: VCM from the bias cell)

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

Fix proposed then, not built: a clock common mode that follows the threshold, from the bias
cell's VCM for cell 1, through an AC coupling inside the divider for cell 2.

## Fix: the window of cell 1's clock common mode, and a VCM inside it at every corner

Window (schematic; probes of drive (a)'s deck with one word held and an ideal source in place
of the bias cell's VCM, 12 ns, run folders build/work/div/probe/*, 2026-12-21). Word 16 from
3.0 GHz counts right (DIV period 16 after start-up, cell 1's output 0.84 to 0.94 V
differential peak-to-peak) at:
- ff_hot: 0.78, 0.82 (0.65 VDD), 0.86 and 0.90 V; not at 0.70 V (8 input periods), 0.93 V (8)
  or the bias cell's 0.97 V (weak state, cell 1's output 0.26 V peak-to-peak);
- ss_cold: 0.80, 0.95 and 1.00 V; not at 1.08 V (17 input periods, cell 1's output 0.58 V);
  0.71 V (0.62 VDD) started late in attempt 3;
- tt: 0.80 V.
So one level near 0.85 V lies inside the window at ff_hot and ss_cold. 0.75 VDD is 0.95 V at
ff_hot and ff_cold (VDD 1.26 V), above ff_hot's window. Cell 2's clock (cell 1's output, DC)
is left as it was: attempt 3's AC coupling inside the divider is not needed (every run below
counts right without it).

Fix (xschem/bias.sch, VCM only; ports unchanged): VCM from 13 kOhm (RC1, VDD to VCM) over
11 kOhm (RC2) onto an NMOS diode MCD (w=2u l=0.13u, the clock switches' length), in place of
the 6k/18k divider: VCM = 0.45 VDD + 0.55 VGS(MCD), so it moves with the threshold more than
with VDD. DC (operating point of the bias cell alone, build/work/div/vcmgen/op): 0.848 V at tt,
0.814 ss_hot, 0.856 ss_cold, 0.830 ff_hot, 0.873 ff_cold (was 0.75 VDD: 0.90, 0.855, 0.855,
0.945, 0.945). Only the VCM string changed (no other node of the cell); bench osc at tt before
and after (build/work/div/osc_before/tt, osc_after/tt) prints the same figures to the last
digit except drift_pct, -9.382 before and -9.375 after (cpu_s 186 and 182).
Margin at ff_hot: the DC VCM (0.830 V) is 0.05 V above the lowest level tried that counts right
(0.78 V) and 0.07 V below the highest (0.90 V); the window's edges lie between 0.70 and 0.78 V
and between 0.90 and 0.93 V (not searched closer). The string's source resistance rose from
4.5 to ~7 kOhm (estimate from the resistor values): in the bench the clock common mode falls
by 2 to 15 mV from the first judged period to the last.
Probes with the bias cell (word 27, 18 to 22 ns, run folders build/work/div/probe/{fh27b,
fh27h,sc27,sc27h,tt27,tt27h,sh27,fc27,fc27h}): 27 counted after start-up at ff_hot (3.0 and
4.4 GHz), ss_cold (3.0, 3.36), tt (3.0, 3.9), ss_hot (3.0), ff_cold (3.0, 4.9).
Bench div with the new VCM (schematic, hand runs, 2026-12-21): ff_hot 0 of 14 (drive a 0 of 7
at 3.0 GHz, drive b 0 of 7 at 4.4045 GHz), first with the bench as it was (run folder
build/work/div/r1/ff_hot, cpu_s 515), then with the bench's fewer points on drive (a) at all
five corners (notes/div-status.md, build/work/div/r2/CORNER). Cell 1's clock common mode in
the bench (first and last judged period, both drives): 0.8298 to 0.8445 V at ff_hot, 0.8145
to 0.8833 V over the corners.
