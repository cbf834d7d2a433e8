# div: series-gated CML latches do not fit 1.2 V

Cause: the first div23_cml folded each AND into its latch as two series devices over the clock
pair (tail, clock, two data levels). With sg13_lv_nmos Vt ~0.5 V plus body effect, the tail
node sat at 0.09 to 0.2 V (mirror in triode, ~0.13 to 0.4 mA instead of 0.5 mA), the
outputs moved 0.05 to 0.1 V and no latch regenerated (hold-pair gm R ~0.9); the cell did not
divide at 2 to 4.5 GHz with a 0.7 or 0.9 V clock common mode.
Fix: every latch keeps two levels over the tail. The OR of two inputs is two parallel devices
on the false side against one device on the true side at VREF = VDD - R I / 2 (a replica load
at half a tail). Wider hold and data devices (8u) for gm R ~2.
Run: hand decks in build/work/div (c1.sp, c2.sp, c3.sp; cell alone, MI high, tt).
