# div: the reference-based OR latches need a large swing

Cause: with a 0.35 or 0.5 V single-ended swing (rppd l=2.4u / 2.8u) the OR latches, which see
only half the swing against VREF, steered 70:30 at best; the cell toggled at the clock rate
or divided by 2 only (MO never rose, so P had no effect).
Fix: loads rppd w=1u l=4.8u (~1.4 kOhm, ~0.6 V swing at the ~0.45 mA the tails give) and the
VREF device twice as wide as a false-side device. Cell alone at tt, MI high, clock 0.4 V
differential peak-to-peak at 0.9 V: /3 and /2 from 2.5 to 4.0 GHz; /3 fails at 2.0 GHz
(divides by 2) and at 4.5 GHz (2.52 average). Still open: see notes/div-cml-clock-swing.md.
Run: hand decks c2_*.sp in build/work/div (schematic, tt).
