# pfd: blind time at the slow corners far above 150 ps (R5)

Block: pfd (xschem/src/pfd.spice). Target (the plan, "sculptspread: architecture", section 1, and design review R5): blind time <= 0.15 ns at the
slowest corner; gain within 10% of Icp on both sides (T4, V1); overlap >= 50 ps.

How bench detpump takes it: REF and DIV from twin kit buffers (sg13g2_buf_2) fed by sources
with 100 ps ramps, inputs high for 1 ns; after the lagging edge, the shortest delay of a new
leading edge that still gives an output high 0.8 ns after its source edge; 50 ps grid, then
10 ps steps.

## The fault (cell before this change)

Bench detpump, schematic: blind 120 ps at tt, 340 at ss_cold, 360 at ss_hot.

Cause, from the internal nodes of the blind deck at ss_cold (times after the lagging source
edge; DIV reaches the detector at ~170 ps): SD falls at ~260, DLXD rises at ~330, RSTN falls
at ~380, SU and SD are back high at ~485, RSTN rises only at ~760 (two 0.5u pull-ups), a kept
edge sets SU again at ~930 and UP rises at ~1180. Two limits stacked:

- Arm node cleared too early: a new leading edge is lost if its arm node is cleared before
  RSTN falls, and that clear (FU, RSTN, REF: three in series) started at the new edge itself,
  ~80 ps before the lagging side's own clear (which waits for its set and FD).
- Slow release: an edge kept through the reset sets its side only when RSTN rises, and the
  bench asks for the output 0.8 ns after the edge; the reset pulse (RSTN low ~380 ps) and the
  re-set through the slowly rising RSTN came on top of UP's three output inverters.

## Fix (this change, 72 MOS)

- The arm node's clear is gated by the input delayed by two small inverters (RFD, DVD) in
  place of the input itself. On the lagging side the clear waits for FD anyway (input, set
  stack, inverter), which comes later than the delayed input (ss_cold: DVD 30 ps before FD),
  so that side loses nothing; a new edge of the leading input gets the two inverters' time
  before its clear starts, so an edge up to ~2 inverters before RSTN falls stays armed.
- Release path: NAND pull-ups 0.5u -> 3u, delay-node pull-downs 1u -> 1.5u, reset PMOS
  2.5u -> 3.5u, the clear stack's RSTN device 3u -> 2u (less load on RSTN).
- UPB's driver 16u / 8u -> 10u / 4u: less load on UPI, so UP (three inverters from SU) rises
  sooner after a re-set (UP was ~50 ps behind DN there); see notes/pump-switch-width.md for
  its effect on the charge slope.
- Keepers' weak NMOS l 0.5u -> 0.75u: the DC solution of the blind deck at ff_hot found UP on
  with the other changes (Operating points, below).

Lagging side's own arm node (a stale armed node would set that side again when RSTN rises
with its input still high): in scratch runs of the blind deck with internal nodes (attempt
14's sizes) it is near VDD/2 when RSTN falls at all five corners and 0.01 (ff_hot) to 0.42 V
(ss_cold) when RSTN rises, the keeper finishing it; the lagging output stays below 0.015 V
after its reset in every block of bench detpump's coarse blind deck at all five corners (this
cut's bench runs below, read from their blind_a.dat). The cell before
this change had the same thin margin (0.45 V at ss_cold when RSTN rose; SD dips to 1.08 V in
both). This margin is not a bench figure and is not checked at the other corners.

## Attempts (blind time; bench detpump's blind search, scratch netlists unless named)

Scratch runs call the bench's own blind_and_overlap and charge functions on a netlist of the
scratch pfd and cp_sw with cp_core, lpf and bias from build/netlist; gain in those runs is
fitted on +-20 to 100 ps only (the bench's own fit points), so it differs from the bench by
up to ~0.01.

| attempt | ss_cold | ss_hot | tt | why it did or did not work |
|---|---|---|---|---|
| cell before (bench) | 340 | 360 | 120 | clear from the edge itself; slow release |
| 1: delayed clear, NAND pull-ups 2u, pull-downs 2u | 180 | - | <= 50 | kept edges now re-set late: UP rose 34 ps after the 0.8 ns check at 150 ps; DC operating point failed gmin and source stepping at ss_cold (transient op used) |
| 2: 1 with pull-ups 1u, reset PMOS 3.5u, UPI/UPJ and DN's taper 8u / 4u | > 200 | - | - | heavier SU: the re-set edge slower (UP 1030 ps) |
| 3: 1 with NAND pull-ups 0.5u | 310 | - | - | RSTN's slow rise is most of the re-set delay |
| 4: 1 with pull-downs 1u | 220 | - | - | operating point fixed (pull-down 2u is the cause), release slower |
| 5: NAND 3u, pull-downs 1.5u | 180 | - | - | |
| 6: 5 with reset PMOS 3.5u, set-stack RSTN device 4u, UPB driver's NMOS 4u | 140 | - | 40 | operating point of the charge deck failed at ss_cold |
| 7: 6 with the set-stack device back at 3u | 150 | 160 | - | UP still ~8 ps late at the 0.8 ns check (UPI loaded by the UPB driver) |
| 8: 7 with UPI split in two 4u / 2u inverters, DNI 8u / 4u | 150 | 160 | - | heavier SU; operating point failed at ss_cold; dropped |
| 9: 7 with reset PMOS 4.5u | - | 160 | - | |
| 10: 7 with UPI and DNI 7u / 3.5u | - | 170 | - | |
| 11: 7 with UPB driver's PMOS 10u | - | 150 | - | |
| 12, 13: 11 with UPJ 8u / 4u; with UP driver's PMOS 20u | - | 150, 150 | - | |
| 14: 11 with the clear stack's RSTN device 2u | 110 | 130 | 40 | lighter RSTN: faster fall and rise; but bench detpump at ff_hot stopped with "overlap: UP or DN did not pulse": the blind deck's DC solution had SU low (UP on), a valid latch state |
| 15: 14 with the keepers' PMOS 1u (idle side stronger) | 170 | 170 | - | DC solution idle at five corners, but the keeper fights the re-set of a kept edge |
| 16: 14 with the keepers' NMOS l = 1u | 110 | 130 | 40 | blind and charge decks idle at five corners (bench, ff_hot: blind 30, gain 0.99 / 1.04), but the spur deck's DC solution at ss_cold failed gmin and source stepping (bench: transient op used, ripple 7719 uV against 6488 with attempt 14) |
| 17: 14 with the keepers' NMOS l = 0.75u (this cut) | 110 | 130 | 40 | charge, blind and spur decks all solve directly to the idle state at five corners (scratch op-only copies) |

Operating points: several sizings left ngspice's DC solution of the charge deck failing gmin
and source stepping (or every method) at ss_cold (trouble reported at the bias cell's node
enb, the pump and bias being in the same deck); the NAND pull-ups at 4u and the delay-node
pull-downs at 2u each did it. The storage latch has two DC states with both inputs low (idle,
and one side set), so the bench's .nodeset only starts Newton near idle (its spur deck has no
.nodeset at all), and which state Newton finds, and whether gmin stepping converges, hangs on
sizes far from the latch: each of six single changes from attempt 14 moved ff_hot's blind
deck back to idle, and attempt 16 moved the spur deck at ss_cold into the fallback. This cut's
charge, blind and spur decks solve directly, to the idle state (SU, SD, UP and DN read back),
at all five corners in scratch op-only copies of the three decks, and no bench run of this cut
printed the transient-op fallback. The mismatch samples were not checked for it.

## Figures (bench detpump, schematic, this change)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| blind_ps (cell before) | 120 | 360 | 80 | 340 | 90 |
| blind_ps | 40 | 130 | 30 | 110 | 30 |
| overlap_ps (cell before) | 135 | 184 | 95 | 185 | 95 |
| overlap_ps | 145 | 198 | 106 | 196 | 110 |
| gain_ratio_up / dn (cell before) | 1.128 / 1.057 | 1.174 / 1.091 | 1.072 / 1.025 | 1.165 / 1.070 | 1.101 / 1.068 |
| gain_ratio_up / dn | 1.020 / 1.030 | 1.024 / 1.037 | 1.002 / 1.009 | 1.046 / 1.013 | 0.994 / 1.040 |
| gain_min_ua / gain_max_ua (5 ps slopes) | 115 / 141 | 76 / 102 | 189 / 219 | 111 / 156 | 0.994 / 1.040M |
| dead_zone_ps (5 ps grid) | 0 | 0 | 0 | 0 | 0 |
| iup_top_min_pct / idn_top_min_pct | 0.97 / 3.97 | 2.92 / 4.97 | 0.72 / 3.12 | 2.01 / 2.74 | 0.61 / 4.82 |
| cpu_s | 173 | 172 | 170 | 190 | 162 |

The cell before: notes/pump-status.md (the same bench). Runs of this cut: `SIGNOFF_CORNER=<corner>
SIGNOFF_DIR=<absolute scratch folder> python3 bench/detpump.py`, netlists from `make netlist`
(pfd of this change, cp_sw unchanged), two runs at a time, one ngspice each; no run printed
an operating-point fallback. kv_mhz_v, ripple_uv and spur_dbc of these runs are not compared
here: the ring's cell netlist changed during the same hour.

## Open

- Met on the schematic at the five corners: blind 30 to 130 ps against 150, overlap 106 to
  198 ps against 50, gain within 10% of Icp on both sides, dead zone 0 on the 5 ps grid.
- At the slow corners the blind time is now set by the bench's 0.8 ns check (a kept edge sets
  its side only when RSTN rises, then UP's three output inverters); the arm node itself keeps
  edges from ~2 inverters before RSTN falls.
- The lagging arm node's margin (above) is thin at the slow corners, as before this change;
  not a bench figure.
- The DC state of the storage latch in the benches' decks depends on Newton's path (above).
- The overlap grew 10 to 15 ps (reset loop heavier on SU, SD and RSTN): still 2 to 4 times the
  50 ps minimum.
