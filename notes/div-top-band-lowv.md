# div: the ring's top band on 1.14 V at 125 C stops the divider (open)

Symptom: bench div, drive (b) (the ring at its top band, code 0000, VT 0.85 V), at two
crossings of signoff/crossings.toml (schematic; notes/crossings.md runs 1 and 5): ss_bcs_hot
(ring 4.09 GHz) and ff_hot_lowv (4.39 GHz) give two DIV edges in the start-up (1.06 and
3.77 ns; 0.91 and 3.35 ns) and none after: "DONE never rose", bench error. Drive (a) (3.0 GHz)
of the same runs keeps dividing. No sign-off corner asks this of the divider: on 1.14 V the
ring's top band is 3.06 GHz (ss_hot) and 3.36 GHz (ss_cold); ff_hot's 4.40 GHz is on 1.26 V.

What the waveforms show (schematic):
- The bench's own saved nodes (run 5, 10 to 25 ns): cell 1 divides by 2 every period, but its
  output O1 is small and offset, -0.27 to +0.13 V differential at ss_bcs_hot and -0.36 to
  +0.11 V at ff_hot_lowv; cell 2's output never crosses zero (-0.24 to -0.01 V and -0.33 to
  -0.02 V), so the converter gives cell 3 no clock.
- Probe of ff_hot_lowv's drive (b) deck to 14 ns with cells 1 and 2's inner nodes saved (run
  folder build/work/cross2/pr/fhl_b, 8 to 14 ns): cell 1's clock 0.34 V differential
  peak-to-peak at a common mode of 0.78 V; cell 1's L1 outputs Q1P 0.73 to 0.98 V, Q1N 0.80 to
  1.03 V; O1P 0.70 to 0.94 V and O1N 0.83 to 1.06 V, centred 0.12 V apart; VREF 0.87 to
  0.93 V. L1 compares OUTN (O1N) single-ended with VREF: O1N goes 0.08 V below VREF's mean and
  0.15 V above it. Cell 2's L1 swings 0.80 to 0.90 V and 0.82 to 0.95 V.
Cause (analysis from these levels, not separated further): at 4.1 to 4.4 GHz on 1.14 V and
125 C cell 1's latches no longer reach full swing in a half period, and L1's reference to
VREF, which sits off the centre of that reduced swing, skews OUT1's duty and offset; cell 2,
clocked by an offset O1 of 0.40 to 0.47 V differential peak-to-peak at a common mode of 0.89
to 0.93 V (see notes/div-cell2-clock.md), does not divide it.
Attempt 1 of notes/div-cell2-clock.md (cell 2's clock ~65 mV lower) does not change it: O1
-0.23 to +0.10 V and -0.32 to +0.07 V, cell 2's output toggling with O1 at -0.20 to +0.03 V
and -0.29 to +0.02 V, still "DONE never rose" at both.
The probe's deck with cell 2's clock taken through a behavioural 0.1 V shift (which also takes
cell 2's clock-gate load off O1; build/work/cross2/pr/fhl_bs10, 14 ns): O1P 0.68 to 1.14 V and
O1N 0.65 to 1.08 V, cell 2's outputs 0.61 to 1.13 V, and DIV keeps running (rising at 2.87,
6.53 and 10.18 ns), but its two periods, both with the start-up word 16 loaded, are 17 and 15
input periods. Cell 1 with a lighter load reaches full swing at 4.39 GHz; which of the load
and the level matters was not separated.
Fix: not built.
