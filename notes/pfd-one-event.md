# pfd: one reset event, switched-load delay

Block: pfd (xschem/src/pfd.spice, drawn as xschem/pfd.sch). Default code DLY = 011.

## The old cell's faults (cause)

- Gain doubled near lock (design review T4, V1): the edge pulse (7 inverters, ~0.28 ns at
  tt) and the reset (input pair, code inverter pairs, three transmission gates, ~0.5 ns) were
  separate paths. Within d - t_pulse of zero the lagging output was reset by the leading
  side's delayed output as soon as its own edge pulse ended, so its width shrank by the lead
  while the leading width grew by it: net charge ~2 x lead x Icp.
- Blind time and overlap were the whole reset loop plus the edge chain: 370 ps and 503 ps at
  tt (design review R5: 150 ps).
- 156 MOS, ~94 of them static code logic and edge chains, each evaluated every time point.

## New structure (60 MOS and 6 MIM capacitors)

After "A design of PLL for low jitter and fast locking time" (Oh, Kim, Woo, Sung), section 2,
second proposal: per input a precharged arm node (EU, ED) that fires only at the input's rising
edge, and the other output, delayed, resets the output. The reset delay follows "Design of
phase frequency detector with a novel delay unit" (Jiang, Huang, Ye), section 2.2, a 3-bit
code with delay rising linearly, but the code switches load instead of paths.

- Storage node SU (SD), low = output on, set by one NMOS stack REF / EU / RSTN (one gate from
  the edge); FU = not SU clears EU once set; a keeper gated by FU holds SU.
- Delay node DLXU = not SU, a strong pull-up into DLY-switched 1, 2, 4 unit MIM capacitors
  (sg13_lv_nmos switches). No gate in series inside the loop.
- One event: RSTN = NAND(DLXU, DLXD) resets SU and SD through twin PMOS, and the same edge
  cuts both edge pulses (the bottom device of each set stack). Both outputs fall together, so
  UP less DN is the phase difference whatever the delay.
- Blind time: EU is cleared only while RSTN is high, so an edge that comes after the reset
  started stays armed and sets the side when RSTN rises. FU and the clear stack are sized so
  that the lagging side's own arm node is cleared before RSTN falls (17 to 21 ps ahead at tt,
  14 to 16 at ff_cold, 24 to 26 at ss_hot, 17 to 19 at ss_cold in scratch decks of pfd and
  cp_sw).
- Outputs: UPB two inverters from SU, UP three; plain 4u / 2u drivers, only cp_sw gates on
  each output (UP lags UPB by ~50 ps at tt).

## Figures (bench/detpump.py, schematic, hand runs at tt and ss_cold)

| figure | old cell, tt | new cell, tt | new cell, ss_cold |
|---|---|---|---|
| MOS in pfd | 156 | 60 | 60 |
| gain_ratio_up | 2.12 | 1.04 | 1.06 |
| gain_ratio_dn | 2.16 | 1.06 | 1.10 |
| gain_min_ua / gain_max_ua | 4.6 / 501.8 | -69.4 / 324.3 | -63.2 / 333.8 |
| dead_zone_ps | 0 | 0 | 2 |
| overlap_ps | 503 | 159 | 211 |
| blind_ps | 370 | 120 | 200 |
| q0_fc | -70.7 | -67.3 | -71.7 |
| icp_ua | 128.0 | 128.0 | 132.5 |
| run_s (one ngspice at a time) | 660 | 157 | 158 |

Runs: `SIGNOFF_CORNER=tt python3 bench/detpump.py` on the old cell (before this change) and
`SIGNOFF_CORNER=tt` / `ss_cold` on the new one, each with SIGNOFF_DIR pointing at a scratch
folder (so one ngspice at a time), netlists from `make netlist`; the new cell at tt also with
the plain command (same figures, run_s 135 with two ngspice at a time). Other corners not run
with the bench.

The 2 ps charge grid is below the charge decks' numerical noise (neighbouring 2 ps slopes
alternate, e.g. -0.15 and 1.89 Icp next to zero at tt), so gain_min, gain_max and the 2 ps
dead zone at ss_cold read that noise; least-squares slopes over 20 ps windows lie between
0.92 and 1.28 Icp at tt, 1.15 at zero offset.

The code's range is small: overlap 148, 159 and 168 ps at codes 000, 011 and 111 (tt, a
scratch deck of pfd and cp_sw with ideal sources), about 3 ps a unit capacitor.

## Failures met on the way (scratch decks, tt unless named)

- Arm node clear raced the reset: with UP's storage node in the arm node's clear stack, the
  reset at simultaneous edges stopped the clear at 0.56 V, the edge pulse stayed on and
  every later edge was lost. Fix: the arm node is cleared from FU and the set stack is cut by
  RSTN.
- Floating arm node pushed down by 0.5 V at the edge: its device sat on top of a stack whose
  channel and drain fell at the edge, and its gate followed. Fix: the edge input's device on
  top, so the arm device's channel is already at 0 V before the edge.
- Loop too slow (stage delays of 25 to 55 ps in this kit): seven gates in the reset loop gave
  ~300 ps pulses. Fix: storage low = on, set from REF in one NMOS stack, one inverter into
  the switched load, one NAND.
- Lagging side's set fought the reset (arm node still high when RSTN fell): that output fell
  5 to 9 ps late, gain 0.86 near zero. Cause: the arm node was cleared from the slow delay
  ramp. Fix: clear it from FU, one inverter after the set.
- One cut device shared by both set stacks slowed simultaneous sets and bent the gain within
  ~30 ps of zero. Fix: one cut device per side.
- Keeper gated by the delay node: at ss_cold a late edge's set ended (arm node cleared)
  before the ramp turned the keeper, and the keeper pulled SU back (blind 250 ps). Fix:
  keeper gated by FU.
- Operating point: for several sizings ngspice printed "Dynamic gmin stepping failed" at
  ss_cold (a bench error), or found a state with UP on at ss_hot or ff_hot. Cause: the
  storage latch is idle high while gmin pulls nodes low. Fix: keeper's PMOS 0.5u / 0.13u and
  the NAND's PMOS 0.5u; the operating points of detpump's charge and blind decks (op in place
  of tran) are idle with no warning at all five corners (scratch run, code 011 only).
- UP-side charge slope 1.18 Icp with UP taken through a transmission gate (UP 10-90% ~110 ps).
  Cause: the pump's slope depends on the switches' edge rate (pump alone, ideal pulses: 40 ps
  edges 1.00 / 1.06, 80 ps 1.07 / 1.04, 140 ps 1.20 / 1.10, UP / DN side). Fix: plain
  4u / 2u output inverters, ~40 ps edges.
- Stale arm node: with FU at 1u / 0.6u and a 2u clear stack, the lagging side's arm node was
  still high when RSTN fell (cleared ~230 ps later at tt), so when RSTN rose with DIV still
  high only the keeper's ratio kept that side from setting a second time. Fix: FU 2u / 1u and
  a 3u clear stack (cleared ~20 ps before RSTN). Cost: blind 100 -> 120 ps at tt and
  150 -> 200 ps at ss_cold (bench runs of both sizings).
- A 1.14 um square MIM is 1.2996 um2, under the kit's minimum MIM area (MIM.f, 1.30 um2).
  Fix: 1.15 um.

## Open

- Blind time at ss_cold is 200 ps against 150 ps: the blind time is the lagging set plus the
  delay to RSTN less the arm node's clear, and the clear must beat RSTN on the lagging side;
  only a faster loop (fewer or lighter gates between the set and RSTN) shortens both. Not
  run with the bench at ss_hot, ff_hot, ff_cold (scratch decks: blind 200, -, 80 to 100 ps).
- gain_ratio_dn at ss_cold is 1.10, at the 10% line; the DN side's 1.06 at tt is the pump's
  own (1.06 with ideal 40 ps pulses).
- UP lags UPB (and DN lags DNB) by one inverter, ~50 ps: at one edge of each pulse both
  switches of a pair are off for that time; its static offset is not measured here.
- Overlap 159 ps at tt is three times the 50 ps minimum (116 ps at ff_cold in a scratch
  deck).
- The operating-point fix is by sizing, checked at code 011 only.

## Later changes (2026-12-21)

- Outputs: DNB now comes from four inverters (DNK added) so that DN's VT switch closes before
  its DUMP switch opens (notes/pump-dn-float.md); drivers 16u / 8u and a 6u / 3u taper for
  cp_sw's 4.5x switches (notes/pump-switch-width.md). 64 MOS.
- Reset loop: set stacks 4u / 4u / 3u, delay-node pull-ups 4u, and the NAND as two stacks with
  the inputs in both orders (one stack made the reset's time depend on which delay node rose
  last, and bent the charge slope within ~30 ps of zero: 1.3 to 1.5 Icp there with 4u stacks,
  1.1 to 1.27 with the two stacks, bench detpump's 5 ps slopes at tt).
- Operating point: with the 4u NAND stack the operating point at ss_cold failed every gmin and
  source stepping (the transient's own op then found one); the bench's decks now give Newton
  the idle state as a start (.nodeset of SU and SD at VDD), and no fallback was needed at the
  five corners. Mismatch sample 5 at tt (signoff's seed 5) still failed gmin and source
  stepping in its charge deck, with or without the integrator and with every state node given
  a start; ngspice's transient op then finished. Bench detpump now accepts that fallback only
  when ngspice says the transient op finished, and says so on stdout; the warm-up and noise
  cycles that follow show a wrong start. The cause in the circuit is not found.
- The figures above were taken with ideal 30 ps edges at the detector's pins and the default
  reltol; bench detpump now drives REF and DIV through kit buffers and integrates the charge at
  reltol 1e-4 (notes/pump-charge-accuracy.md), so they are not comparable with its new ones.
- Blind time (notes/pfd-blind.md): the arm nodes' clear is gated by the input delayed by two
  inverters (RFD, DVD; 72 MOS), the release path is stronger (NAND pull-ups 3u, delay-node
  pull-downs 1.5u, reset PMOS 3.5u, the clear stack's RSTN device 2u), UPB's driver is 10u /
  4u and the keepers' weak NMOS l = 0.75u. Blind 340 -> 110 ps at ss_cold, 360 -> 130 at
  ss_hot; the UP-side charge slope 1.13 -> 1.02 Icp at tt (bench detpump, schematic). The
  sentence above on the lagging arm node cleared 17 to 21 ps before RSTN falls no longer
  holds: it is near VDD/2 then and the keeper finishes the clear (as it already did at
  ss_cold before this change).
