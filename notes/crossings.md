# crossings: the blocks' shortest benches at the corners the five sign-off corners leave out

The specification allows the CMOS supply 1.2 V and the HBT supply 1.5 V each within 5%, over
-40 to 125 C, on the kit's process, resistor, capacitor and HBT corners. The five sign-off
corners of signoff/sculptspread.limits.toml tie the passives (res, cap) and the HBT to the MOS
corner (ss with wcs, ff with bcs) and the supply to it (ss low, ff high). What they reach:

| crossing | sign-off corner that reaches it | run here as |
|---|---|---|
| slow and cold (at low supply) | ss_cold: MOS ss, res/cap/hbt wcs, 1.14 V and 1.425 V, -40 C | none: already a sign-off corner |
| fast and hot at low supply | none: ff_hot is at 1.26 V and 1.575 V | ff_hot_lowv: MOS ff, res/cap/hbt bcs, 1.14 V, 1.425 V, 125 C |
| slow devices, fast passives | none | ss_bcs_cold, ss_bcs_hot: MOS ss, hbt wcs, res/cap bcs, 1.14 V, 1.425 V, -40 and 125 C |
| fast devices, slow passives | none | ff_wcs_cold, ff_wcs_hot: MOS ff, hbt bcs, res/cap wcs, 1.26 V, 1.575 V, -40 and 125 C |

The HBT goes with the devices (a transistor), the diodes too (signoff's header takes dio from
the process); the supplies of the passives crossings are their device corner's. Not run:
slow and cold at the high supplies, fast and cold at the low supplies, and any crossing of the
HBT against the MOS corner.

The configuration is signoff/crossings.toml (those five corners; benches osc, detpump, div;
the rows they judge, copied from signoff/sculptspread.limits.toml with their bounds
unchanged; it does not include that file, whose corners would be added to these). `make
crossings` runs `signoff run signoff/crossings.toml --only spec -j 2` (two bench runs at
once): it is no sign-off and is not in CI.

## Why these benches

Each block's cheapest bench that judges a row of the specification at every corner (CPU
minutes a corner from the cpu_s of run 1 below; the README's hand runs at the sign-off corners
give osc 3.4 to 3.9, div 10 to 12.5, detpump about 3 and model 9 to 10):
- ring: bench osc (range_low, range_high, band_overlap), 3.1 to 3.5 CPU minutes; the only
  bench of those rows.
- detector and pump: bench detpump (dead_zone; the stretch row ref_spur), 2.7 to 3.4 CPU
  minutes. The drawn halves' own benches (detector, switches) judge the other
  configurations' rows on extracted layouts, not a row of this one.
- divider: bench div (divider), 5.8 to 8.5 CPU minutes here; its only bench.
Left out: bench model (bw_low, bw_high, peaking, cold_lock, phase_step, spread_depth,
random_jitter): it fits every block and runs the behavioural loop, 9 to 10 CPU minutes a
corner, and is no block's bench; the passives crossings bear most on its bandwidth rows
(rc_cal and the TRIM table correct R1 C1 and Icp against Kv): it was run once at the five
crossings beside `make crossings` (run 4 below), not in it. Bench loop (corner_lock: 30 to 45
CPU minutes a corner, and its transistor cycles need a divider that counts); rtl and flow have
no analog corner; bench monitors has no row.

## Runs

Run 0, 2026-12-21 12:55 UTC: `make crossings` in this tree as it stands. Every bench run exited
at once: `KeyError: 'ff_hot_lowv'` from bench/spicelib.py's corner(), which looks the corner's
name up in its table of the five sign-off corners (CORNERS) before it reads the supplies and
temperature that signoff sets (SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VCC). SIGNOFF FAIL, 0 of 5
items, 7 s. As long as corner() does so, no bench of the project runs at a corner outside
that table, under signoff or by hand.

Run 1, 2026-12-21 12:55 to 13:46 UTC (3004 s of wall time, two bench runs at once): `make
crossings` in a copy of this tree (build/work/crossings/tree) whose bench/spicelib.py differs
in corner() alone: under signoff it takes process, vdd, temp and vcc from signoff's
environment and does not read CORNERS (by hand it still does). Every other file as in this
tree; cells from `make netlist` (schematic; signoff notes "simulated from the SPICE netlist,
with no layout extracted" for each bench). Verdict: SIGNOFF FAIL (spec: 4 of 5 items passed;
divider "3 of 5 runs gave no value"). The figures below are signoff's judgement where it gave
one, and the benches' printed lines (command.log of each run) otherwise.

| row (limit) | ff_hot_lowv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | result |
|---|---|---|---|---|---|---|
| range_low (osc.f_low_ghz <= 2.80) | 2.4380 | **2.5362** | 2.3434 | 1.8981 | 1.7853 | met at all five |
| range_high (osc.f_high_ghz >= 3.00) | 4.3860 | 4.4921 | 4.0890 | 3.6177 | **3.2809** | met at all five |
| band_overlap (osc.overlap_min >= 0.334) | 0.647 | **0.504** | 0.593 | 0.599 | 0.546 | met at all five |
| dead_zone (detpump.dead_zone_ps <= 30, schematic) | 0 | 0 | 0 | 0 | 0 | met at all five (schematic, not the extracted cells the row names) |
| divider (div.errors <= 0) | bench error | **3** of 14 | bench error | 0 of 14 | bench error | not met: 3 at ss_bcs_cold, no figure at three (signoff: not measured) |
| ref_spur, stretch (detpump.spur_dbc <= -35) | -27.56 | **-25.11** | -28.21 | -25.34 | -30.08 | missed at all five (stretch) |

Other printed figures (same runs):

| figure | ff_hot_lowv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| carrier 2.960 GHz: band, VT (V) | 10, 0.633 | 11, 0.669 | 8, 0.578 | 3, 0.544 | 1, 0.546 |
| f_top_ghz (ring top band, VT 0.85 V) | 4.386 | 4.492 | 4.089 | 3.618 | 3.281 |
| kv_ratio | 1.039 | 4.632 | 1.876 | 1.069 | 1.544 |
| swing_min_v to swing_max_v (V pp) | 0.420 to 0.451 | 0.444 to 0.466 | 0.378 to 0.415 | 0.559 to 0.581 | 0.538 to 0.566 |
| vgc_max_v | 1.172 | 1.180 | 1.165 | 1.329 | 1.316 |
| drift_pct (-40 to 125 C, band 6, VT 0.6 V) | -11.28 | -9.19 | -10.12 | -7.99 | -8.67 |
| icp_ua | 111.0 | 177.0 | 110.3 | 147.8 | 92.9 |
| gain_ratio_up / gain_ratio_dn | 0.984 / 1.052 | 1.045 / 1.008 | 1.028 / 1.025 | 1.017 / 1.017 | 1.003 / 1.052 |
| blind_ps, overlap_ps | 40, 128.8 | 110, 194.1 | 130, 197.0 | 30, 106.4 | 40, 110.2 |
| window_lo_v to window_hi_v | 0.173 to 1.016 | 0.124 to 1.016 | 0.173 to 0.991 | 0.126 to 1.159 | 0.176 to 1.134 |
| ripple_uv | 12674 | 22225 | 13046 | 14577 | 8990 |
| cpu_s osc / detpump / div | 194 / 163 / 451 (failed) | 210 / 201 / 498 | 187 / 185 / 350 (failed) | 210 / 176 / 511 | 201 / 167 / 493 (failed) |

Bench run CPU: 4197 cpu_s in all (osc 1002, detpump 892, div 2303).

## What fails, and what is known of why

The divider (row divider), four of five crossings, schematic:
- ss_bcs_cold: 3 wrong periods of 14, each one input period too long: 30 counted 31 and 28
  counted 29 (drive a, 3.0 GHz), 16 counted 17 (drive b, the ring at 4.49 GHz). These are
  the three words of the sequence whose P0 is 0 after a word whose P0 is 1 (27 then 30, 31
  then 28, 31 then 16), and no other word erred; the register delays were 2, 0.2 and 1 ns. Cell
  1 kept the last word's swallow for one period more.
  Cause not found: the bench saves no node inside the divider.
- ss_bcs_hot: drive a (3.0 GHz) 5 wrong of 7 (27 as 25, 28 as 30, 16 as 15, 29 as 30, 27 as
  28); drive b (the ring at 4.09 GHz) gave two DIV edges (1.05, 3.78 ns) and none after, to
  61 ns: bench error, "DONE never rose".
- ff_hot_lowv: drive a gave one DIV edge at 0.91 ns and the next at 13.12 ns; drive b (4.39
  GHz) two edges (0.91, 3.32 ns), then none to 57.6 ns: bench error. Read from drive a's
  waveform file (not judged by the bench), the periods after 13.12 ns were 28.1, 30.0, 32.0,
  28.0, 16.0, 30.0 input periods against the words 27, 30, 31, 28, 16, 29: the words with P0 = 1
  one input period too long, if the first whole period there is word 1.
- ff_wcs_hot: drive a stalled after power-on (DIV edges at 0.88 and 3.97 ns, then none until
  25.09 ns), as drive a does at ff_hot (notes/div-ffhot.md); the periods after 25.09 ns read
  16, 27, 30, 31, 28, 16 input periods (right), but the run ended before its last word: bench
  error. Drive b (the ring at 3.28 GHz) counted 7 of 7 right. The clock's common mode at
  cell 1 read 0.94 to 0.99 V (0.75 to 0.79 VDD), as at ff_hot.
- ff_wcs_cold: 0 of 14.

Runs 2 and 3 split ss_bcs_hot's passives (2026-12-21 13:44 to 13:57 UTC, `signoff sim` of
bench div alone, one corner each, in the same copy of the tree, from a scratch copy of
signoff/crossings.toml that holds that corner only; schematic):

| corner | res | cap | ring top band | drive a (3.0 GHz) | drive b (the ring) | cpu_s |
|---|---|---|---|---|---|---|
| ss_hot (README: hand run, bench div) | wcs | wcs | 3.07 GHz | 0 errors in 14 periods, both drives | (with drive a) | - |
| ss_bcs_hot, resistors alone bcs | bcs | wcs | 3.551 GHz | 6 of 7 wrong (27:28, 30:29, 31:29, 28:25, 16:15, 29:28) | DONE never rose (0 DIV edges counted): bench error | 448 (failed) |
| ss_bcs_hot, capacitors alone bcs | wcs | bcs | 3.544 GHz | 0 of 7 | 0 of 7 (3.538 GHz) | 482 |
| ss_bcs_hot (run 1) | bcs | bcs | 4.089 GHz | 5 of 7 wrong | no DIV edge after 3.78 ns: bench error | 350 (failed) |

(ss at 125 C, 1.14 V and 1.425 V, hbt wcs in every row.) The ss divider's failure at 125 C
follows the resistor corner: with the capacitors alone at bcs it counts every word, the ring's
3.54 GHz included; with the resistors alone at bcs it miscounts at 3.0 GHz and stalls on the
ring's 3.55 GHz. The ring's top band rises with either passive (its tails go as 1/rppd too).

What the five sign-off corners never pair, from the figures above (analysis, not probed
inside the cells):
- The CML tails are copies of VQ over RREF, an rppd (notes/bias-vr-tails.md), and the loads are
  rppd: the swing holds with the resistor corner, but the tail current goes as 1/rppd, 22% more
  at bcs (234 ohm/sq) than at wcs (286 ohm/sq). The sign-off corners give ss devices the
  least current (wcs); only these crossings give them the most, with the least headroom for
  the data pair, clock pair and tail under each load on 1.14 V. Which latch fails first, and
  whether it is headroom, is not probed: the bench saves no node inside the divider.
- The ring's top band at ss with bcs passives is 4.09 GHz (125 C) and 4.49 GHz (-40 C),
  against 3.07 and 3.36 GHz at ss_hot and ss_cold: the slow divider is asked for 1.33 times
  the input rate that any sign-off corner asks of it. At ss_bcs_cold drive b (4.49 GHz) still
  counted 6 of its 7 words right, so the rate alone is not shown to fail it.
- At ff the 3.0 GHz drive's stall after power-on (the clock's common mode of 0.75 VDD, too high
  for cell 1, notes/div-ffhot.md) appears at ff_wcs_hot and ff_hot_lowv as at ff_hot, and at
  ff_hot_lowv the ring's 4.39 GHz drive stalls too, which it does not at ff_hot.
The fix proposed in notes/div-ffhot.md (each CML cell's clock biased at a level that follows
the threshold) is for the ff stall; whether it bears on the ss errors with bcs resistors is not
known. Fix for the crossings: not built; the divider's row stays unmet at ss_bcs_cold,
ss_bcs_hot, ff_hot_lowv and ff_wcs_hot.

## Run 4: bench model at the crossings

2026-12-21 14:01 UTC to 14:24 UTC: `signoff sim` of bench model alone at the five crossings,
two runs at once, in the same copy of the tree, from a scratch configuration: the corners of
signoff/crossings.toml, the cells of bench model, and the model's rows copied from
signoff/sculptspread.limits.toml with their bounds. Model fitted in each run to the blocks'
schematics at the corner (every figure here is the model's).

| row (limit) | ff_hot_lowv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | result (signoff sim) |
|---|---|---|---|---|---|---|
| bw_low (model.bw_min_mhz >= 3.0) | 4.320 | **2.866** | 4.477 | 4.305 | 4.742 | missed at ss_bcs_cold |
| bw_high (model.bw_max_mhz <= 5.0) | 4.424 | 3.946 | 4.507 | **5.419** | 4.913 | missed at ff_wcs_cold |
| peaking (model.peaking_db <= 2.0) | 1.613 | 1.644 | 1.527 | 1.420 | **1.786** | met at all five |
| cold_lock (model.lock_us <= 15) | **8.61** | 8.50 | 7.11 | 7.11 | 8.14 | met at all five |
| phase_step (model.step_err_ps <= 20) | 16.52 | **60.55** | 16.44 | 23.30 | 34.67 | missed at three (no slip) |
| spread_depth (model.spread_pct 0.45 to 0.55) | **0.5163** | 0.5132 | 0.5060 | 0.5100 | 0.5048 | met at all five |
| random_jitter (model.rj_ps <= 15) | 9.988 | **11.047** | 10.003 | 10.917 | 9.108 | met at all five (an estimate) |
| rj_stretch, stretch (model.rj_ps <= 13) | 9.988 | 11.047 | 10.003 | 10.917 | 9.108 | met at all five |
| fit_r1c1_cal_ns (rc_cal's R1 C1 at its code) | 273.4 | 258.8 | 273.4 | 268.4 | 265.4 | |
| RCODE; TRIM at 2.815 / 2.960 / 2.990 GHz | 0111; 0011 0010 0011 | 1111; 0100 0011 0011 | 0111; 0011 0011 0010 | 1000; 0000 0000 0001 | 0011; 0001 0000 0000 | |
| cpu_s | 413 | 434 | 448 | 462 | 437 | 2194 in all |

The bandwidth rows are missed at two crossings that the sign-off corners do not reach:
- ss_bcs_cold, bw_low: 2.866 MHz at 2.815 GHz (2.922 at 2.990 GHz) against 3.0 (ss_cold, the
  sign-off corners' worst, gave 3.211). There the carrier 2.815 GHz sits in band 13 at VT
  0.571 V with Kv 396 MHz/V, TRIM 0100, Icp 148.6 uA, and rc_cal ends at its last code, RCODE
  1111: R1 6144 Ohm and C1 9.74 pF plus all four segments (42.13 pF) give 258.8 ns against the
  270 ns it seeks (ff_cold, with the same passives, ends there too, 258.8 ns, and gives
  4.488 MHz). Which sets the shortfall, the ring's low Kv at this corner (kv_ratio 4.632) or
  R1 C1 at the end of the calibration's range, is not separated.
- ff_wcs_cold, bw_high: 5.419 MHz at 2.990 GHz (5.040 at 2.960 GHz) against 5.0. There the
  carriers sit in bands 4 and 3 with Kv 622 to 793 MHz/V, RCODE 1000; TRIM is 0000 (its
  bottom) at 2.815 and 2.960 GHz and 0001 at 2.990 GHz, where the bandwidth is highest (Icp
  102.8 to 107.9 uA). Cause not found.
phase_step is missed at ss_bcs_cold (60.55 ps), ff_wcs_cold (23.30 ps) and ff_wcs_hot
(34.67 ps), as at four of the five sign-off corners (its pending row: the failing sign drives VT
toward the rail); no slip in any run.

The stretch row ref_spur: -25.1 to -30.1 dBc at the five crossings against -35, with the filter
as it is now (C2 0.80 pF, C3 0.20 pF); the sign-off corners' figures in the README (-29.3 to
-35.2 dBc at four corners) were taken before that change, so the two are not comparable.

Not a row, but outside what the sign-off corners show: ss_bcs_cold's kv_ratio 4.632 (ss_cold
4.431) and ff_hot_lowv's drift_pct -11.28 (the sign-off corners -8.77 to -9.91).

## Run 5: bench div on the threshold-following VCM

The tree as it stands now: the bias cell's VCM from 13 kOhm over 11 kOhm onto an NMOS diode
(0.45 VDD + 0.55 VGS, notes/div-ffhot.md) in place of 0.75 VDD; bench/spicelib.py's corner()
takes the crossing from signoff's environment (no copy of the tree for that any more).
2026-12-21 14:25 to 14:51 UTC: `signoff sim signoff/crossings.toml div --corner X`, one corner a
run, two runs at once (ff_wcs_hot and ff_wcs_cold from a copy of the tree that differs from it
in build/ alone, build/work/cross2/basetree); cells from `make netlist` (schematic). Run folders
build/work/cross2/CORNER. The runs of table 1 above (run 1) are the record of the old bias cell.
VCM (DC) is the bias cell's operating point alone at the crossing (build/work/cross2/vcm); the
input common mode is the bench's, at cell 1's clock gates over the first and the last judged
period of drive (a).

| crossing | VCM DC (old: 0.75 VDD) | input common mode, drive a | ring top band (drive b) | drive a (3.0 GHz), asked:counted | drive b (the ring) | div.errors (signoff) | cpu_s |
|---|---|---|---|---|---|---|---|
| ff_hot_lowv | 0.769 V (0.855) | 0.781 to 0.768 V | 4.3878 GHz | 4 of 7 wrong: 27:28, 31:32, 29:30, 27:28 (every word with P0 = 1 one long) | DONE never rose (0 DIV edges after the reset): bench error | not measured | 433 (failed) |
| ss_bcs_cold | 0.863 V (0.855) | 0.869 to 0.862 V | 4.4934 GHz | 2 of 7 wrong: 30:31 after 27, 28:29 after 31 | 1 of 7 wrong: 16:17 after 31 | **3** (missed) | 502 |
| ss_bcs_hot | 0.823 V (0.855) | 0.832 to 0.822 V | 4.0912 GHz | 7 of 7 wrong: 27:22, 30:20, 31:25, 28:20, 16:10, 29:24, 27:19 | DONE never rose (0 DIV edges after the reset): bench error | not measured | 451 (failed) |
| ff_wcs_cold | 0.865 V (0.945) | 0.879 to 0.866 V | 3.6216 GHz (f_in_ghz_b 3.6158) | 0 of 7 | 0 of 7 | 0 (met) | 524 |
| ff_wcs_hot | 0.821 V (0.945) | 0.839 to 0.822 V | 3.2843 GHz (f_in_ghz_b 3.2768) | 0 of 7 | 0 of 7 | 0 (met) | 416 |

Bench run CPU: 2326 cpu_s in all. Against run 1: ff_wcs_hot now counts every word (its drive
(a) stall after power-on is gone, as at ff_hot); ss_bcs_cold misses the same three words; at
ff_hot_lowv drive (a) now divides from power-on and miscounts the words with P0 = 1 (run 1
read the same from its waveform after the stall); ss_bcs_hot's drive (a) is worse (7 of 7
against 5 of 7); drive (b) stalls at ss_bcs_hot and ff_hot_lowv as before. The row divider
stays unmet at ss_bcs_cold (3), ss_bcs_hot and ff_hot_lowv (no figure: bench error).

What fails, from probes (schematic; copies of the bench's decks with inner nodes saved, run
folders build/work/cross2/pr/*), each in its own note:
- ss_bcs_hot and ff_hot_lowv, drive (a): cell 2's clock, cell 1's output DC-coupled at VDD less
  ~0.22 to 0.25 V (0.92 and 0.89 V on 1.14 V at 125 C), keeps both of cell 2's clock switches
  on: at ss_bcs_hot cell 2 slides from dividing into following its clock (word 28 held: right
  for ~20 ns, then cell 2's output at one O1 period), at ff_hot_lowv cell 2's L3 lets its
  modulus output through in hold and cell 1 swallows twice. Moved 0.1 V down by an ideal
  source, both held words count right (notes/div-cell2-clock.md).
- ss_bcs_cold (and ss_bcs_hot once cell 2 is helped): P0 falls and PB0 rises with 0.12 ns
  between their mid-rail crossings, L4's tail node falls to 0 V and Q4P rises above VREF by up
  to 0.18 V: cell 1 swallows once more in the first period of a word with P0 = 0 after one
  with P0 = 1, the failure of notes/div-pb-overlap.md with bcs resistors; its overlap is set
  in p_latch (notes/div-pb-gap-bcs.md).
- ss_bcs_hot and ff_hot_lowv, drive (b): at the ring's 4.09 and 4.39 GHz on 1.14 V at 125 C
  cell 1's output is small and offset (-0.27 to +0.13 V and -0.36 to +0.11 V differential)
  and cell 2's never crosses zero: DIV stops (notes/div-top-band-lowv.md).

Attempt (not kept): cell 1 on a supply 63 to 68 mV under VDD through a rppd in the divider's
level, which lowers cell 2's clock by as much. Bench div, 2026-12-21 14:51 to 15:00 UTC, the
same command, run folders build/work/cross2/fix/CORNER: ff_hot_lowv drive (a) 0 of 7, drive
(b) DONE never rose (cpu_s 373, failed); ss_bcs_hot drive (a) 2 of 7 (30:29 after 27, 28:29
after 31), drive (b) DONE never rose (cpu_s 374, failed). It closes neither crossing, was not
run at the five sign-off corners, and puts a kit device in a hand-written level; it was
reverted (notes/div-cell2-clock.md). The divider's row stays unmet at ss_bcs_cold,
ss_bcs_hot and ff_hot_lowv; no divider cell, bias cell or divider level differs from the tree
that run 5 ran.
