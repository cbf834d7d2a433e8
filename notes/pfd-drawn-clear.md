# pfd: the lagging side set twice once drawn (arm-node clear too slow)

Seen: the first drawings of the detector (layout/pfd.py, extracted by `signoff extract
signoff/pfd.toml pfd`) passed DRC and LVS, but bench detector on the extracted netlist at tt
gave UP or DN high for 1.8 to 8.3 ns in alternate cycles once one input led by 15 ps or more
(slopes -38 and -40, pulse 408 ps at the equal point, dead_zone_ps 40: row detector_dead_zone
missed). The schematic alone gives pulses of 162 ps and slopes 1.02 / 1.01 in the same bench.

Cause, from one extracted cycle with DIV 25 ps ahead (tt, node crossings of VDD/2 after the
cycle's start): SU falls at 243 ps, FU rises only at 317 ps, RSTN falls at 357 ps. The lagging
side's arm node EU is cleared only while RSTN is high (MEUR), from FU (MEUC) and RFD (MEUN), so
it had 40 ps, and with its wire (EU ~10 to 15 fF, FU ~9 to 12 fF, RSTN ~26 fF of extracted
capacitance) it was still high when RSTN rose at 557 ps, after FU had fallen at 512 ps: REF
was still high, so SU set again and stayed set until the next cycle. The schematic has no wire
load and clears EU inside the window. A lumped check (the schematic with each net's extracted
capacitance to ground) failed the same way at 1 x the first drawing's wire and passed at 0.5 x.

Tried, and withdrawn (the schematic keeps its sizes): the clear path made faster, in a copy
of the schematic and of the drawing. Figures (hand runs, 2026-12-21; bench detpump on one
frozen set of the other cells, schematic unless marked):

| clear path (MFUP/MFUN, MEUC/MEUR/MEUN, DN twins) | detector tt, extracted | detpump tt | detpump ss_cold |
|---|---|---|---|
| 2u/1u, 3u/2u/3u (the cell as it stands) | dead_zone 40, slopes -38.6 / -39.9, pulse 408 ps | dead_zone 0, gain 1.022 / 1.029, blind 40, overlap 144.9 | blind 30 to 130 over the five corners (the README's hand runs) |
| 4u/2u, 4.5u/3u/4.5u | schematic + extracted couplings: dead_zone 0, slopes 1.029 / 1.036 | - | dead_zone 0, gain 1.063 / 1.032, blind 210 |
| 4u/2u, 6u/4u/6u | dead_zone 0, slopes 1.038 / 1.045, pulse 206 ps | dead_zone 0, gain 1.022 / 1.026, blind 50, overlap 151.8 | dead_zone 0, gain 1.054 / 1.015, blind 280, overlap 202.6; extracted detector: gain 1.076 / 1.056, blind 320, overlap 254.4 |

A faster clear lets the drawn detector count each edge once, but it also clears a new edge of
the leading input sooner, so the blind time grows past the plan's 150 ps (and past the
218 ps the bleed's offset leaves, R5), and the drawing's longer reset (RSTN's 26 fF) adds to
it. The two needs pull one size both ways; what frees them is less wire on EU, FU, SU and
RSTN, so the fix is a tighter drawing, not sizes.

Fix: the third drawing (notes/layout-pfd.md, items 5 to 7), with the schematic's sizes: taps
outside the rows, RSTN's gates in the first eight columns from the axis, and the sensitive
nets on tracks with empty neighbours. Extracted: RSTN 8.5, SU 9.6, EU 3.5, FU 3.5 fF (from 26.4,
14.5, 10.3, 9.0). `signoff run signoff/pfd.toml -j 2` (2026-12-21): detector_dead_zone 0 ps at
all five corners, slopes 1.012 to 1.024, pulse 118 to 229 ps, no output stuck. At ss_cold the
lagging arm node is still pulled only part of the way down (0.55 to 0.85 V) in the window
and its latch resolves slowly (neighbouring slopes 0.84 to 1.43 there; notes/layout-pfd.md, item 6).
