# div: cml2cmos held its output high at ss_cold, so cells 3 and 4 got no clock

Symptom: bench div at ss_cold (both drives, hand run, schematic, 2026-12-21): "DONE never
rose ... (0 DIV edges)". A 20 ns probe of drive (a)'s deck (build/work/ringdiv/sc, word 16):
cells 1 and 2 divided (OUT1 /2, OUT2 /4 of the input, OUT2 0.57 to 1.15 V a side, common mode
0.86 V) while the converter's output CK3 stayed at 1.14 V, as the first cut's bench had
found (notes/div-one-deck.md).

Cause: the self-biased complementary pair (Bazes) needs its PMOS pair on; with the input at
~0.86 V on VDD 1.14 V and |Vt| near 0.5 V at ss_cold it had under 0.3 V of gate drive.

Fix (xschem/src/cml2cmos.spice, same ports): INN AC-coupled (~100 fF cap_cmim) into an
inverter held at its own threshold by a ~30 kOhm rhigh feedback resistor, then two
inverters (OUT in phase with INP, as before); INP carries the same coupling into a dummy
self-biased inverter so that cell 2's outputs are loaded alike. The bias is the inverter's
own threshold at every corner, whatever the CML common mode. 10 MOS as before.
Probe with the new converter, same deck: CK3 and CK4 rail to rail, DIV every 16 input
periods. Bench div at the five corners with it: notes/div-status.md.

## The self-biased inverter chatters at ff_hot (fixed; ff_hot start-up open)

Bench div at ff_hot with that converter (hand run, schematic, 2026-12-21): 7 wrong periods
of 14, every one a word with P0 = 1 (27 counted 26 and 29, 29 counted 30 and 31, 31 counted 32
and 33), at 3.0 GHz and at the top band (4.386 GHz). A 30 ns probe with word 27 held
(build/work/ringdiv/fh, drive a's deck): DIV periods 7.4, 15.9, 10.3, 8.0, 8.8, 18.9 input
periods; CK3 toggled four times near a DIV edge while OUT2 held one level.
Cause: the input node relaxes to the threshold with R C / (1 + gain) ~ 3 ns / 6 ~ 0.5 ns,
shorter than OUT2 holds a level through the swallow cycles (~3 ns), so the inverter sits at
its threshold and any coupling flips it.
Attempt: 600 kOhm rhigh and 200 fF (relaxing in ~20 ns): during the supplies' 1 ns ramp the
coupling cap lifted GN to ~1 V and held the first inverter's output low; the divider gave no
DIV edge in 12 ns at ff_hot (probe q3). Reverted to the 30 kOhm, 100 fF cell.
Fixed by the DC-coupled comparator below (attempt 1): no wrong word at ss_hot or at ff_hot's
drive (b); ff_hot drive (a) did not start in time (cell 1, below).

## DC-coupled comparator (attempt 1)

What changed (xschem/src/cml2cmos.spice, same ports INP INN OUT VDD VSS, 12 MOS and one
rppd): an NMOS pair on INP/INN with a ~2.3 kOhm rppd tail (no bias port), each drain into a
PMOS diode; INP's side mirrored onto Z (pull-up), INN's side mirrored through an NMOS mirror
onto Z (pull-down); Z drives two inverters. Z is rail to rail and holds as long as the input
holds, so nothing relaxes during a swallow. A single mirror-load pair was not used: its low
level, the tail node plus the pair's drain-source drop, would sit within ~0.1 to 0.2 V of an
inverter's threshold (estimate, not simulated).
Figures (schematic, hand runs of bench/div.py with the cell, 2026-12-21, run folders
build/work/divfix/CORNER1; probes from the bench's drive (a) deck with one word held):
- probe, ss_cold, word 27 held, 30 ns: DIV periods 27, 27 after start-up; Z -0.01 to 1.16 V,
  one CK3 edge per OUT2 edge (20 and 20); the tail node 0.22 to 0.30 V.
- bench div, ff_hot: drive (b) (the ring's top band, 4.395 GHz) counted every word right,
  0 of 7 (29, 31, 16, 28, 30, 27, 29; 31 and 27 written 0.2 ns after DIV): the chatter on
  words with P0 = 1 is gone. Drive (a) (3.0 GHz source) stopped the bench: "DONE never rose
  (5 DIV edges)". Its waveform: one DIV edge at 0.92 ns, none until 45.4 ns, then periods 16,
  27, 30, 31 as written. cpu_s 558.
- bench div, ss_cold: 0 of 14 (drive a 3.0 GHz, drive b 3.360 GHz), div_mw 6.07 (the
  previous converter's run: 5.88), ck_pp_v 0.361, cpu_s 765.
- bench div, tt: 0 of 14 (drive b 3.913 GHz), div_mw 8.05, ck_pp_v 0.398, cpu_s 599.
- bench div, ss_hot: 0 of 14 (drive b 3.065 GHz, ck_pp_v 0.339); words 31 and 27 written
  0.2 ns after DIV, wrong (33, 30) with the previous converter, count right; div_mw 5.65,
  cpu_s 582.
- bench div, ff_cold: 0 of 14 (drive b 4.907 GHz), div_mw 10.84, ck_pp_v 0.422, cpu_s 808.
Open: ff_hot drive (a) start-up (below); the divider row stays unmet at ff_hot.
Why drive (a) stalled (an 8 ns probe of the same deck, build/work/divfix/pa): from ~1.3 ns
cell 1 (word 16, P0 = 0, MO2 held 0) leaves division: OUT1 is a ripple, OUT1P 0.70 to
0.87 V and OUT1N 0.93 to 1.08 V, that rarely crosses, with OUT1N next to cell 1's VREF (0.93
to 0.98 V at ff_hot); a likely mechanism, not checked: its OR latch (L1) barely decides
against VREF, so cell 1 keeps the weak state. Cell 2 gets only a few clock edges and the
converter passes only those. The same 8 ns probe with the previous (AC-coupled) converter in place of this one (build/work/divfix/pa0) stalls
the same way: one DIV edge at 0.92 ns, OUT1P 0.70 to 0.88 V and OUT1N 0.91 to 1.10 V from
2 ns on, MO2 held. So the weak state lies in cell 1 (OUT1N beside VREF, design review T3),
not in this cell; open. (The previous converter's bench run at ff_hot, drive a, had run
through start-up; the bias, follower and ring cells in the deck may have changed since, and
why that run left or missed the weak state was not looked into.) Not run: any probe
of cell 1 alone.

