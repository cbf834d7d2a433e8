# pump: measured with VT held, the model's pump was 9 to 26% too strong and its zero 21 to 108 ps early

Block: cp_sw, cp_core (with pfd and lpf), and the model's pump (model/fit.py, model/deck.py,
bench/model.py, rtl/trim_table.py). Design review W1 (doc/design_review.rst).

## The failure

The zero-charge offset that the behavioural loop settles at, and the model's Icp, came from
decks whose VT was an ideal 0.6 V source (bench detpump's charge decks, `lock_offset_ps`) or
whose switches were held (the DC tables of model/fit.py `pump()`): the model's small-signal Icp
was (I_UP + I_DN) / 2 of the DC tables (fit_icp_ua at VDD/2: 128.89, 83.54, 195.88, 133.64,
122.67 uA at tt, ss_hot, ff_cold, ss_cold, ff_hot, against the slopes on the filter below:
9 to 26% high), and its zero the DC tables' bleed against I_UP. In the loop
VT is the filter's node: in each pulse it jumps by about Icp t / C2, and the pump's DUMP node,
which the switches steer the current into between pulses, does not follow at once.

## The deck

bench detpump `filter_pump` (its docstring has the settings and the probes behind them): bias,
cp_core, cp_sw and pfd as in the charge decks (REF and DIV through the kit buffers), the lpf
cell at RCODE 1000 on the filter's node, joined to the pump's node VT by a 0 V ammeter whose
current is integrated in the simulation (1 mV = 1 fC), the ring's tuning-port capacitance
C_VT at 0.6 V (`ring_cvt`) on VTR, the levels' wire loads (spice/cp.spice's and Cw_vtr). Seven
offsets DIV - REF of 250 to 850 ps, rising, three cycles each (the third measured: after each
100 ps step of offset the charge settles with the filter's mode R1 against C2 + C3 + C_VT,
~15 ns; a probe at tt with eight cycles an offset put the third cycle 0.11 to 0.17 fC short of
the periodic state, which moves the zero by ~1.7 ps and the slope by -0.35%), two more at the
first offset; a parabola through the seven gives the zero and the slope there, and the
straight-line slopes of the points each side show the curvature.

## Figures at five corners

Bench detpump, hand runs through `signoff sim signoff/sculptspread.toml detpump --corner C
--samples 0` (folders build/sim-A-detpump-C), schematic netlists of 19:37 UTC, 2026-12-21.
"Held" is the held-VT deck of the same run: its zero `lock_offset_ps` (a line through 350 and
650 ps) and its slope between those two offsets; "DC I_UP" the UP source at 0.6 V, switches
held.

| corner | held zero (ps) | filter-loaded zero (ps) | shift | DC I_UP (uA) | held slope (uA) | icp_eff (uA) | icp_eff / DC I_UP | slope below / above the zero (uA) | VT range (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 506.06 | 569.88 | +63.8 | 127.16 | 122.95 | 109.65 | 0.862 | 108.05 / 110.90 | 0.561 to 0.600 |
| ss_hot | 532.58 | 595.55 | +63.0 | 81.93 | 78.92 | 70.02 | 0.855 | 69.08 / 70.69 | 0.566 to 0.602 |
| ff_cold | 494.01 | 566.95 | +72.9 | 193.76 | 185.13 | 164.89 | 0.851 | 162.31 / 167.26 | 0.554 to 0.591 |
| ss_cold | 475.66 | 496.28 | +20.6 | 133.18 | 130.47 | 123.19 | 0.925 | 124.84 / 119.88 | 0.565 to 0.610 |
| ff_hot | 546.40 | 654.39 | +108.0 | 118.84 | 112.80 | 97.41 | 0.820 | 93.34 / 99.58 | 0.556 to 0.587 |

At tt the design review's own deck (VT on the lpf cell, 0.575 pF on VTR, no wire loads) gave
579.5 ps and 106.6 uA against 506.4 ps and 123.0 uA held; this deck, with the IP's wire loads
and C_VT 0.607 pF, gives 569.9 ps and 109.6 uA. The largest difference between an offset's
third cycle and its second was 0.25 to 0.35 fC, the parabola's rms residual 0.03 to 0.07 fC.

## Cause, as far as the runs show it

Diagnostic decks at tt (hand runs, build/work/detpump/diag_tt; the same deck at 450, 570 and 690
ps, three cycles each; a straight line through the three):

| deck | zero (ps) | slope (uA) | VT's swing in a cycle (mV) | largest DUMP - VT (mV) |
|---|---|---|---|---|
| as built | 568.7 | 108.7 | 71.6 | 84.9 |
| DUMP an ideal follower of VT (cp_core's DUMP output left open) | 529.3 | 113.8 | 72.6 | 0 |
| C2 ten times (7.22 pF more on the filter's node) | 514.3 | 119.4 | 9.5 | 47.8 |
| both | 485.9 | 125.6 | 9.8 | 0 |

Both parts of W1 are there, and neither alone accounts for it. With VT's jump cut tenfold the
zero comes back 54 ps and the slope 10.7 uA; with DUMP following VT at once, 39 ps and 5.1 uA;
with both, the deck lands 20 ps below the held zero and 2.6 uA above the held slope (the held
deck keeps the real DUMP buffer, which that deck does not; not looked into further). A reading
consistent with these runs, not checked node by node: between pulses the currents run into
DUMP and the switches' common nodes (IUP, IDN) sit near DUMP; a pulse steers them onto VT,
which then rises by ~70 mV, and back onto DUMP, which lags VT by up to 85 mV, so those nodes'
charge moves between VT and DUMP at every pulse, by an amount that grows with the pulse's VT
swing (the slope falls) and that VT loses at every pulse (the zero moves up). ss_cold, where
the shift is smallest, has the smallest C_VT (0.439 pF) and a slope that falls above the zero;
why its curvature turns the other way is not found here.

## Fix

- bench detpump: the filter-loaded deck (`filter_pump`), its figures `zero_offset_ps`,
  `icp_eff_ua`, `icp_eff_lo_ua`, `icp_eff_hi_ua`, `icp_eff_ratio`, the VT range, the settling
  and the fit's residual at every corner; the spur deck now runs at the filter-loaded zero, on
  the same circuit (the wire loads added, REF and DIV falling together, steps of at most
  200 ps). The held-VT decks are unchanged and still give the dead zone (and `lock_offset_ps`,
  kept for this comparison).
  The spur moved with its offset and load (spur_dbc, stretch row ref_spur at -35 dBc; the same
  hand runs; before, at the held zero without the wire loads: hand runs of the committed tree
  at tt and ff_hot here, the other three from the lpf_spur row of signoff/pending): tt -31.85 ->
  -31.03, ss_hot -36.17 -> -35.45, ff_cold -28.87 -> -27.84, ss_cold -31.56 -> -31.48, ff_hot
  -34.60 -> -33.12 dBc (at tt the wire loads alone took the ripple 3.4% down at the same
  offset, a probe; the later offset took it up). The held-deck figures are unchanged: at tt
  and ff_hot every figure the bench printed before came out the same to the printed digit.
- The model's pump (model/fit.py `pump_gain`): the DC tables times a gain g = icp_eff / I_UP(0.6
  V) on I_UP and I_DN, and the bleed times s_b so that the model's own zero is the deck's:
  s_b = g [I_UP x0 + (I_UP - I_DN) t_ov] / (I_b T). The linear deck's Icp is s(TRIM) g I_UP(VT0)
  (the UP side's slope, where the loop sits). Bench model runs the deck itself in its run.
- The TRIM table (rtl/trim_table.py, rtl/trim_pkg.sv) re-derived with g in its fits.

Checks printed by bench model at every corner: `pump_icp_lin_err_pct` (the linear deck's Icp at
TRIM 1000 and 0.6 V against icp_eff: 0 by construction, the arithmetic), and the model's own
detector, pump and filter (model/deck.py `pump_check_deck`) over the same offsets, measured as
the transistor deck is: `pump_check_slope_pct` and `pump_check_zero_ps`, limits 2% and 3 ps,
`pump_check_ok` 0 with a line when out (the bench goes on).

## What it moved in the model

Bench model, hand runs through `signoff sim signoff/sculptspread.toml model --corner C`,
schematic, model. "Before": the CI of 1bcf899 (the README's figures; a hand run of that tree at
tt gave the same to the last digit). "New pump, old table": build/sim-A-model-C, the table of
1bcf899. "New pump, new table": build/sim-A-model2-C, the TRIM table re-derived from the first
set's fits.

The model's pump from the deck (bench model's own run of it; the same at both tables):

| corner | zero (ps) | icp_eff (uA) | g | s_b | check: slope (%) | check: zero (ps) |
|---|---|---|---|---|---|---|
| tt | 569.88 | 109.65 | 0.8623 | 1.0642 | -0.476 | -0.11 |
| ss_hot | 595.60 | 70.20 | 0.8567 | 1.0728 | -0.566 | -0.21 |
| ff_cold | 567.07 | 164.72 | 0.8501 | 1.0625 | -0.424 | -0.12 |
| ss_cold | 496.37 | 123.16 | 0.9248 | 1.0141 | -0.351 | -0.10 |
| ff_hot | 654.29 | 97.34 | 0.8191 | 1.1209 | -0.583 | -0.26 |

(The zeros differ from bench detpump's by up to 0.1 ps: bench model takes C_VT at 0.6 V
from its nine-point grid, bench detpump measures it at 0.6 V.)

| row (limit) | run | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| bw_min_mhz (>= 3.0) | before | 4.263 | 4.299 | 4.488 | 3.211 | 4.026 |
| | new pump, old table | 3.691 | 3.638 | 3.699 | **2.919** | 3.213 |
| | new pump, new table | 4.558 | 4.256 | 4.455 | 3.252 | 3.929 |
| bw_max_mhz (<= 5.0) | before | 4.667 | 4.802 | 4.716 | 4.661 | 4.665 |
| | new pump, old table | 3.986 | 4.100 | 3.924 | 4.369 | 3.857 |
| | new pump, new table | 4.684 | 4.831 | 4.710 | 4.593 | 4.632 |
| peaking_db (<= 2.0) | before | 1.370 | 1.656 | 1.234 | 1.597 | 1.568 |
| | new pump, old table | 1.499 | 1.795 | 1.407 | 1.706 | 1.793 |
| | new pump, new table | 1.371 | 1.684 | 1.239 | 1.583 | 1.591 |
| lock_us (<= 15) | before | 7.10 | 8.15 | 8.49 | 7.10 | 7.11 |
| | new pump, old table | 7.10 | 8.16 | 8.49 | 7.10 | 7.11 |
| | new pump, new table | **46.01** | 8.15 | 8.49 | 7.10 | 7.11 |
| step_err_ps (<= 20) | before | 24.07 | 37.16 | 18.20 | 114.24 | 59.07 |
| | new pump, old table | 22.08 | 30.32 | 15.88 | 118.47 | slip |
| | new pump, new table | 25.26 | 37.34 | 18.29 | 113.62 | slip |
| rj_ps (<= 15) | before | 10.22 | 9.13 | 12.03 | 8.25 | 8.84 |
| | new pump, new table | 10.502 | 9.164 | 12.095 | 8.331 | 8.713 |

- Bandwidth: the weaker pump took 9 to 20% off bw_min (14 to 17% off bw_max) at the old
  codes; the TRIM table re-derived with g (its entries 2 to 4 codes up) brings it back,
  bw_low at ss_cold now 3.252 MHz (3.211 before).
- Peaking: rose by 0.11 to 0.23 dB with the weaker pump at the old codes, back to within
  0.03 dB of before with the new table.
- Cold lock at tt with the new table: at 2.960 GHz the lock flag rose at 7.251 us, fell at
  44.881 us and rose again at 46.161 us, the sequencer in LOCKED throughout; in that run's
  record the edge error (from the divider's phase) stayed 217 to 913 ps from 8 to 45 us, no
  slip. A rerun of the same deck to 46 us (build/work/model/A_late) with the pump monitor's
  LATE and its two halves bridged out gave the same fall at 44.881 us and no LATE after 7 us.
  With REF and DIV bridged out as well (other time steps: 249,098 points against 154,806) the
  lock held from 7.251 us to the end. So the fall follows the simulator's time steps, not a
  slip or a late pulse; its cause (lock_det's window check is the other way LOCK falls) is
  not found.
- Phase step at ff_hot: step 4 (REF earlier by 0.9 period) slips one cycle with both tables.
  The loop now sits 650 ps behind (pre-step mean 650.4 ps), so the 9 ns step leaves DIV
  9.65 ns behind REF, 0.35 ns short of the next reference edge; a reading of those numbers,
  not traced in the run: the bleed's offset on the real filter (654 ps at ff_hot, the plan's
  425 ps) leaves the step too little room at some modulator states. The bleed is the pump's
  (xschem/cp_core.sch), not changed here.

## CPU

Paired hand runs (the tree of 329d3db as committed, and with this change, started together so
that both ran under the same load; `signoff sim ... -j 1`, one ngspice at a time):

| bench, corner | before | after | where |
|---|---|---|---|
| detpump, ff_hot (`--samples 0`) | 115 s | 157 s | filter-loaded deck ~35 s, its DC Icp ~1 s; spur deck 19 -> 9 s (steps of at most 200 ps, REF and DIV falling together) |
| model, tt | 389 s | 439 s | filter-loaded deck with its own cold start and DC Icp 59.2 s, the model's pump check 1.3 s; the detector's blind search 13.7 s (before: ~30 s, one deck of 31 blocks; now every third delay first, then the two below the answer: 13 to 18 blocks on the same 20 ps grid: `fit_blind_ps` 40, 140, 40, 120, 40 ps at the five corners, at tt and ss_cold the single deck's 40 and 120 ps (its run at tt here, notes/model-cpu.md at ss_cold), at the other three not compared with it) |

So detpump grows by about a third and model by about an eighth: detpump's budget (3 CPU
minutes, 2.3 to 2.7 in CI before) is not kept at ff_hot by this estimate, and model still grows.
What is left to cut, with its cost: two cycles an offset in place of three (~30% of the deck;
the zero moves 1.3 to 3.2 ps further from the periodic state), five offsets in place of seven
(the curvature on two or three points a side), the held deck's two lock-fit cycles (~4 s; the
held `lock_offset_ps` then goes, kept now for the comparison above).

## Second failure: the deck's zero lay 38 to 66 ps above the loop's

With the pump measured on its filter, the zero the deck gave (569.9 ps at tt, 595.6 at ss_hot)
still lay above the edge error at which bench loop's transistor loop settles (517 to 534 ps at
tt, about 531 to 544 at ss_hot, over that bench's runs). Cause: the deck drove REF and DIV
through twin kit buffers, so the two inputs had the same edge; in the IP DIV comes from the
divider's last cell (div23_tspc with p_latch, cell 3's modulus input, the detector and the
wires on it), an edge of 56 ps (10-50%) and 101 ps (50-90%) at tt, while REF is the stiff 20 ps
ramp the whole deck and bench loop give the REF pin. The detector fires on DIV's edge later
than its 50% crossing says, and the bench reads the offset at the 50% crossings, as bench loop
reads the loop's edge error. Hand runs of the deck's variants at tt and ss_hot, schematic:
with REF and DIV alike (both through the kit buffers, or both 20 ps ramps) the zero was 570.0
and 595.7 ps; with REF a 20 ps ramp and DIV the whole deck's slow edge it was 44.6 and 61.4 ps
lower.

Fix (bench/detpump.py `div_edge`, `_loop_drivers`): a short deck of its own records DIV's
rising edge from cell 4 with DIV's loads as the levels have them (`div_loads` reads the
divider, cp and top levels and refuses a level that puts a load on DIV the deck does not
know); the edge is kept as the fewest points within 0.4% of VDD (12 to 15 points) and replayed
stiff at every cycle of the filter-loaded and spur decks, its 50% crossing at the cycle's
offset after REF's 20 ps ramp. At tt the zero with cell 4 and its loads in the filter-loaded
deck itself (no replay) came within 0.2 ps of the replayed edge's, at about four times the
cost. The modulator's cycle-to-cycle pattern about the mean offset is left out: run to its
periodic state it moved the zero by +0.8 ps at tt and -1.3 ps at ss_hot. Bench detpump now
prints `div_edge_10_50_ps`, `div_edge_50_90_ps` and `div_edge_points`; its cell list and bench
model's name div23_tspc and p_latch.

Bench model and bench detpump, hand runs through `signoff sim signoff/sculptspread.toml BENCH
--corner C` (folders build/sim-D-model-C and build/sim-D-detpump-C; bench detpump at tt
build/sim-M-detpump-tt), schematic, the tree of 1763d65 with this change:

| corner | DIV edge 10-50 / 50-90 (ps) | zero before (ps) | zero now (ps) | icp_eff before / now (uA) | g now | s_b now | check: slope (%) / zero (ps) |
|---|---|---|---|---|---|---|---|
| tt | 56.8 / 98.1 | 569.88 | 523.84 | 109.65 / 109.55 | 0.8615 | 0.9768 | -0.444 / -0.01 |
| ss_hot | 79.5 / 133.4 | 595.60 | 532.35 | 70.20 / 69.90 | 0.8531 | 0.9533 | -0.501 / -0.07 |
| ff_cold | 40.5 / 69.1 | 567.07 | 536.16 | 164.72 / 164.67 | 0.8499 | 1.0041 | -0.408 / -0.04 |
| ss_cold | 70.7 / 119.7 | 496.37 | 429.64 | 123.16 / 122.82 | 0.9222 | 0.8749 | -0.305 / -0.02 |
| ff_hot | 46.2 / 78.3 | 654.29 | 624.79 | 97.34 / 97.22 | 0.8181 | 1.0685 | -0.557 / -0.15 |

The slope is within 0.4% of before, so g moves by at most 0.003: the TRIM table
(rtl/trim_table.py re-derived from these runs' fits) keeps every entry, only its printed
estimates move by up to 0.02 MHz. Bench model's rows at the same runs: bw_min 4.543, 4.232,
4.444, 3.220, 3.937 MHz and bw_max 4.630, 4.815, 4.708, 4.556, 4.631 MHz at tt, ss_hot, ff_cold,
ss_cold, ff_hot; peaking at most 1.688 dB; lock_us 7.10 to 8.49; rj_ps 8.27 to 12.10;
step_err_ps 25.22, 37.34, 18.07, 114.31 and still a slip at ff_hot (its zero came down 29.5 ps
only, DIV's edge there being the fastest but ss_cold's and ff_cold's). The spur at the new
zeros (spur_dbc): tt -31.04, ss_hot -35.44, ff_cold -27.84, ss_cold -31.47, ff_hot -33.13 dBc.
Cost: bench detpump 186 to 205 CPU s a corner (the edge deck and the longer PWL sources).
