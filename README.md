# sculptspread

sculptspread is a spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial
link on IHP SG13G2: a fractional-N charge-pump PLL that multiplies a 100 MHz reference to a
carrier of 2.815 to 2.990 GHz (nominally 2.960 GHz) and, when spreading, moves it down by 0.5%
in a triangle near 31.5 kHz. The loop is a precharged CMOS phase-frequency detector (one reset
event for both outputs, its delay set by switched load), a cascode charge pump with a bleed, a
passive third-order filter of fixed rsil resistors whose C1 is a bottom-plate-switched bank for
RC calibration, a four-stage npn13G2 ring with 16 switched-capacitor bands and an AC-coupled
varactor tuning port, emitter followers into a divider of four 2/3 cells (two MOS CML, two TSPC)
with a ratio latch, a bias cell whose tail references are V/R in the loads' own resistor type,
an HBT CML output buffer, and three monitors (an RC-calibration replica, clocked VT window
comparators and a late-phase flag). The MASH-2 modulator, the triangle generator and the
control logic (registers, sequencer, RC calibration, band search, pump trim, lock detection)
are synthesisable SystemVerilog. The specification is "sculptspread: specification" (its
rows, locked: `signoff/sculptspread.limits.toml`).

State of the work: every leaf is a first-cut transistor circuit drawn by hand as an xschem
schematic; the detector and the pump switches are also drawn in KLayout and meet their own
rows on the extracted layout at five corners (the whole IP's configuration still simulates
their schematics: pending `layout`); the logic is complete and self-checked, and a behavioural
model of the whole loop (a Verilog-A ring, the pump's fitted tables, the filter with the ring's
tuning-port load, the real RTL in d_cosim) is fitted to the transistor blocks at each corner in
every run. The logic misses setup at the slow corner in its routed OpenROAD flow (`make flow`),
which is too slow for CI (a pipelined cut that closed setup was withdrawn: notes/rtl-div-timing.md).
`signoff/pending` lists every figure not met and every part not built.

## Block diagram

```
 REFCLK 100 MHz ─►┌─────┐ UP/UPB ┌────────┐ VT ┌──────────┐ VTR ┌─────────────────────┐
                  │ pfd │───────►│ cp_sw  ├───►│ lpf      ├────►│ ring: 4 x vco_cell  │─► outbuf ─► CKOUT_P/N
           DIV ──►│     │ DN/DNB │ cp_core│    │ R1,R3,Rrep│    │ bands B[3:0]        │   (HBT CML, VCC)
                  └──┬──┘        └────────┘    │ C1 bank  │     └──────────┬──────────┘
                DLY[2:0]│ UP,DN   TRIM, PRESET └──────────┘                │ ef (AC-coupled, VCM)
                 pmon ◄─┘ (LATE)               RCODE[3:0]   vtmon ◄─ VT    ▼
 ┌──────────────────────────────────────────┐  P_IN[3:0] ┌─────────────────────────────────────┐
 │ logic (REF, DIV): regs seq rc_cal        ├───────────►│ p_latch ► 2/3 cml ► 2/3 cml ►       │
 │ band_search cp_trim lock_det tri_gen     │◄───────────┤ cml2cmos ► 2/3 tspc ► 2/3 tspc      │
 │ mash2                                    │    DIV     │ (16 + P: 27..31, /16)               │
 └──────────────────────────────────────────┘            └─────────────────────────────────────┘
   bias (beta multiplier core; V/R tails): IT_RING, IT_CML, IT_BUF, VMID = VDD/2,
   VCM = 0.45 VDD + 0.55 VGS (the divider's clock common mode, following the switches' threshold)
   rccal (replica of R1 C1, timed against REF by rc_cal) sets RCODE
```

| block | file | kind |
|---|---|---|
| pfd, cp_sw, cp_core, lpf, bias, vco_cell, ef, outbuf, div23_cml, cml2cmos, div23_tspc, p_latch, rccal, vtmon, pmon | `xschem/CELL.sch` and `.sym`, drawn by hand | leaf cells |
| the drawn blocks pfd and cp_sw | `layout/pfd.py`, `layout/cp_sw.py` (KLayout with the kit's PCells; `make layout`), `signoff/pfd.toml`, `signoff/cp_sw.toml` | layouts and their own configurations |
| the logic's flow | `flow/` (`make flow`: the kit's stock OpenROAD flow into `build/flow/`) | Tcl |
| cp (pfd, pump, filter), ring (4 vco_cell, 4 ef), divider, the whole PLL | `spice/cp.spice`, `spice/ring.spice`, `spice/divider.spice`, `spice/sculptspread.spice` | hand-written SPICE levels |
| the logic: sculpt_logic and its modules, mash2; d_cosim wrappers logic_cosim, cosim_top | `rtl/*.sv` (`rtl/README.md`: modules, pins, every REF/DIV crossing) | synthesisable SystemVerilog |
| the behavioural model | `model/` (ring.va and div_phase.va for OpenVAF, deck.py, fit.py, linear.py, measure.py, budget.py) | Verilog-A, ngspice decks, Python |
| benches | `bench/*.py` (plain ngspice decks inside) | command benches of `signoff` |
| tests of the project's own measurements | `tests/test_*.py` (`make unit`) | Python unittest |
| planted faults | `tests/faults/*.patch` | patches that signoff applies to a copy |

Every leaf is an xschem schematic drawn by hand: devices placed by function and joined by
wires, the reason for each size beside its device. `make netlist` netlists each with xschem
into `build/netlist/CELL.spice`, which is what the benches and `signoff` simulate. The two
drawn blocks' layouts are short KLayout scripts, one a block; `make layout` writes their GDS
into `build/gds/` (GDS is never committed).

![detector layout](doc/pfd_layout.png) ![pump switches layout](doc/cp_sw_layout.png)

## Results

Every row of the specification (`signoff/sculptspread.limits.toml`), at the five corners
unless the row names fewer. Every figure is from the schematic (transistor-level simulation
of the xschem netlists), from the extracted layout (said so), or from the behavioural model
fitted to the transistor blocks at the corner in the same run ("model"). "CI of C" is `signoff
run` in `.ci/run` on a clean clone of commit C; "hand run" is the bench alone at that corner.

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | result | run, source |
|---|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz <= 2.80 GHz | 2.122 | 1.698 | **2.646** | 1.838 | 2.474 | met | bench osc, CI of d863766, schematic |
| range_high | osc.f_high_ghz >= 3.00 GHz | 3.916 | **3.068** | 4.912 | 3.361 | 4.411 | met | bench osc, CI of d863766, schematic |
| band_overlap | osc.overlap_min >= 0.334 | 0.593 | 0.518 | 0.656 | **0.420** | 0.613 | met | bench osc, CI of d863766, schematic |
| dead_zone | detpump.dead_zone_ps <= 30 ps | 0 | 0 | 0 | 0 | 0 | met on the schematic (the level does not yet simulate the drawn cells: pending `layout`) | bench detpump, CI of d863766, schematic |
| dead_zone_mismatch | 10 samples at tt, <= 30 ps | 0 in all ten |  |  |  |  | met on the schematic (pending `layout`) | bench detpump, CI of d863766, schematic |
| bw_low | model.bw_min_mhz >= 3.0 MHz | **3.955** | 4.126 | 4.036 | 4.209 | 4.205 | met | bench model (2.815, 2.960 and 2.990 GHz, four cold starts each; the pump measured on its filter; the ring fitted as the level loads it), hand runs of the present logic (signoff sim, 2026-12-23), model |
| bw_high | model.bw_max_mhz <= 5.0 MHz | 4.422 | **4.508** | 4.394 | 4.336 | 4.506 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| peaking | model.peaking_db <= 2.0 dB | 1.417 | **1.672** | 1.309 | 1.349 | 1.519 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| cold_lock | model.lock_us <= 15 us | 7.10 | **9.66** | 6.99 | 8.60 | 7.11 | met (the band edges' and the counts read high's cold starts too) | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| phase_step | model.step_err_ps <= 20 ps | 35.33 | 44.17 | 25.83 | 41.00 | **at least 10000** (a slip) | not met at any corner (pending) | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| spread_depth | model.spread_pct 0.45 to 0.55% | 0.5067 | 0.5053 | **0.5120** | 0.5068 | 0.5080 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| search_reach (project's) | model.reach_margin >= 1 DIV edge | 1.61 | **1.32** | 1.87 | 1.77 | 1.89 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| search_fault (project's) | model.search_faults <= 0 | 0 | 0 | 0 | 0 | 0 | met: no cold start ends in FAULT (the three carriers' twelve, the band edges' 6 to 18 and the counts read high's 2 to 4 a corner) | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| edge_bw_low (project's) | model.edge_bw_min_mhz >= 3.0 MHz | 4.072 | 4.244 | 3.924 | **3.675** | 4.527 | met | bench model (the band edges' carriers, both ends of the spread, the ring's gain on transistors), hand runs of the present logic (signoff sim, 2026-12-23), model |
| edge_bw_high (project's) | model.edge_bw_max_mhz <= 5.0 MHz | 4.337 | 4.613 | 4.622 | 4.500 | **4.672** | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| edge_peaking (project's) | model.edge_peaking_db <= 2.0 dB | 1.396 | **1.792** | 1.331 | 1.449 | 1.393 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| count_high_bw_low (project's) | model.high_bw_min_mhz >= 3.0 MHz | 3.997 | 4.018 | 4.159 | **3.116** | 4.367 | met | bench model (each band's highest target, the search's two counts read one edge high and not, both ends of the spread, the ring's gain on transistors), hand runs of the present logic (signoff sim, 2026-12-23), model |
| count_high_bw_high (project's) | model.high_bw_max_mhz <= 5.0 MHz | 4.720 | 4.848 | **4.853** | 4.478 | 4.609 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| count_high_peaking (project's) | model.high_peaking_db <= 2.0 dB | 1.396 | **1.773** | 1.300 | 1.613 | 1.473 | met | bench model, hand runs of the present logic (signoff sim, 2026-12-23), model |
| random_jitter | model.rj_ps <= 15 ps rms | 9.998 | 9.527 | **11.361** | 10.202 | 9.895 | met (an estimate) | bench model with model/budget.py, hand runs of the present logic (signoff sim, 2026-12-23), model |
| power | loop.power_mw <= 180 mW, tt | 42.55 mW |  |  |  |  | met | bench loop, CI of d863766, schematic |
| transistor_lock | loop.locked >= 1, tt | 1 |  |  |  |  | met | bench loop, CI of d863766, schematic |
| corner_lock | loop.locked >= 1 | 1 | 1 | 1 | **0** | 1 | not met at ss_cold (pending): the divider counts 31 for the first period of ratio 29 after one of 30 (p_latch's ratio update races cell 2's modulus) | bench loop, CI of d863766, schematic; the two-run path away from tt |
| model_tracking | loop.track_err_pct <= 20%, tt | 19.77 |  |  |  |  | met, with 0.23 points of margin | bench loop, CI of d863766, schematic against model |
| divider | div.errors <= 0 | 0 | 0 | 0 | 0 | 0 | met | bench div, CI of d863766, schematic |
| rtl | rtl.failures <= 0 | 0 of 164 checks | | | | | met | bench rtl (Verilator, Icarus, Yosys, d_cosim), CI of d863766 |
| flow_setup, flow_hold, flow_drc | slack >= 0 ns, 0 DRC errors | setup missed at the slow corner | | | | | pending: bench flow is outside CI's budget | `make flow`, hand run (notes/flow-*.md) |
| rj_stretch (stretch) | model.rj_ps <= 13 ps | 9.998 | 9.527 | **11.361** | 10.202 | 9.895 | met | as random_jitter |
| ref_spur (stretch) | detpump.spur_dbc <= -35 dBc | -31.03 | -35.44 | **-27.84** | -31.47 | -33.12 | met at ss_hot only | bench detpump (at the pump's filter-loaded zero, the ring's tuning-port load on VTR), CI of d863766, schematic |

Bold: the worst corner. The drawn blocks' own rows (their own configurations on the extracted
layout, `signoff run` of each in the CIs of d9ae082, 1bcf899, b382004, 96f63e8 and d863766): both end SIGNOFF PASS with zero DRC errors
in the kit's deck and an LVS match; cp_sw's switch_dead_zone and pfd's detector_dead_zone are
0 ps at all five corners; signoff's areas are 165.8 um2 (cp_sw) and 1271.3 um2 (pfd); the
layout fault pfd_layout_open is caught by the LVS. With both layouts given to the whole IP's
configuration (hand runs, notes/level-extracted.md), bench detpump's dead zone is 0 ps at four
corners and 5 ps at ss_cold, and bench model's figures move under 0.2%; the level does not
take them yet (pending `layout`).

The detector and pump (bench detpump, CI of 96f63e8, schematic): gain_ratio_up 0.99 to 1.03
and gain_ratio_dn 1.01 to 1.04 at the five corners, blind_ps 30 to 130, overlap_ps 106 to 198,
dead zone 0 on a 5 ps grid above the printed charge noise; the pump's reference loop settles
186 to 725 ns after power-up (pump_start_ns), inside the sequencer's BIAS and RC_CAL states.
PRESET, on through BIAS, RC_CAL and the band search, turns the pump's sources and bleed off and
holds VT 3 to 4 mV below VMID while the detector runs (notes/search-preset-vt.md). Between the two
bands around the target the search takes the one that locks with more of the ring's gain, by a
split a boundary (rtl/trim_pkg.sv's SEARCH_SPLIT, from bench model's fits): the ring's curve
flattens at one end of the VT window by an amount that moves with the corner (above 0.6 V at
ss_cold), where the nearer band by count could lock at 112 MHz/V (notes/search-band-edge.md).
Bench model's rows edge_bw_low, edge_bw_high and edge_peaking take each carrier where the locked
band changes, cold starts through the logic either side of it, and the ring's gain there on
transistors. The ring is fitted as the level loads it (the output buffer with the serializer's
input behind it and the level's routes; bench osc's stand-ins ran it 0.65% fast at ss_cold),
and the split and the TRIM table are derived on that ring shifted by up to one count either way: rows
count_high_bw_low, count_high_bw_high and count_high_peaking run each band's highest target
with the search's two last counts read one edge high and read low, by the start phase of DIV
(notes/search-count-high.md).
On its filter (VT on the lpf cell with the ring's tuning-port load, DIV with the divider's own
edge) the pump's net charge is zero at 429 (ss_cold) to 624 ps (ff_hot) of DIV - REF, its slope
there 70 to 165 uA (zero_offset_ps, icp_eff_ua); the model's pump takes both
(notes/pump-on-filter.md).
The divider (bench div, same run): every word right from the 3.0 GHz drive at all five
corners and from the ring's top band at four; at ff_hot, from the top band, it miscounts some
changes of ratio with the word 1.5 to 2.9 ns after DIV (the ring is there only in the search,
at /16); 0.34 to 0.42 V pp of clock at cell 1's gates. The monitors
(bench/monitors.py, hand runs): rccal trips at 1.017 to 1.020 x R1 C1 at code 1000, vtmon's
thresholds within 1 mV of their ladder, pmon's LATE at 1.15 to 2.14 ns (1.5 at tt).

The whole loop on transistors after a 200 ps reference step (bench loop at tt: every leaf on
transistors, mash2 in d_cosim through Verilator, N = 29.6, spreading off, started from the
settling run's locked state with the ring held at its operating point until the reference train
starts, the train placed by the modulator's own ratios), from the CI of b382004 (schematic; in
the CI of 96f63e8 model_tracking read 19.77%). The
edge error per reference edge carries the modulator's fractional-N sequence; its step response
(the error less the behavioural loop's on the same ratios without the step) is set against the
behavioural loop's on the same step (row model_tracking: 19.92% in that run), and lock is judged on the
ring's mean frequency over the last 20 cycles:

![lock transient](doc/lock_transient.png)

Phase noise by source (model/budget.py at tt with the plan's loop values, hand run, an
estimate from simulated sensitivities and device noise):

![phase noise by source](doc/phase_noise.png)

## Bring-up: the loop closed on behavioural blocks, then swapped one block at a time

`make swaps` (`bench/swaps.py`) closes the loop on the stand-ins of `bench/behav.py` (an ideal
tri-state detector, ideal pump sources and switches, an ideal RC filter, ideal bias sources, a
counter for the divider with the modulator inside, a phase-integrating ring fitted to the
osc bench's curve, a linear output buffer), then swaps in the transistor blocks one at a time,
each run judged like the loop bench but over 16 reference cycles.

The sequence run again with the start state mended (2026-12-21, tt, schematic, 0.40 us, 16
cycles; the table is in `notes/loop-swaps.md`): the behavioural loop, +pfd, +lpf, +bias, +cp_sw and
+divider locked; +cp_core (transistor core with stand-in switches: -1034 ppm) and +ring
(every block but the output buffer: -272 ppm, started ~100 ps off the detector's zero-charge
offset with the ring 1.1% above the osc bench's curve) did not, and stay listed as misses. The
+bias step cannot fail while every consumer of the bias is a stand-in. The last step, every
block on transistors, is bench loop, which locks.

## Crossings

`make crossings` runs the blocks' shortest benches (osc for the ring, detpump for the detector
and pump, div for the divider) through `signoff/crossings.toml`, once and outside CI, at the
corners of the specification's ranges that the five sign-off corners leave out: fast and hot at
low supply (ff_hot_lowv: ff, 1.14 V and 1.425 V, 125 C) and passives against transistors
(ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot); slow and cold is ss_cold itself. Results,
failures too, are in `notes/crossings.md` (hand runs of 2026-12-21, schematic): the ring's and
the detector's rows are met at all five; the divider counts right at ff_wcs_cold and
ff_wcs_hot but not at ss_bcs_cold, ss_bcs_hot and ff_hot_lowv (causes in the notes; pending
`crossings`); bench model, run apart, misses bw_low at ss_bcs_cold and bw_high at ff_wcs_cold.

## Review table

`doc/design_review.rst` is the project's review table: every finding of the design reviews
(R1 to R11, T1 to T8, V1 to V5, the second review's four cases and W1 to W8, and the faults
found since: search_vt, search_edge, search_count_high) with its failing case, its
severity, its fix or the reason for none, the test or run that covers it, and its result now.

## Using it

Two commands, on a fresh machine of the project's kind (the chip tools image: ngspice 45,
xschem, Verilator, Icarus Verilog, Yosys, OpenVAF, the IHP SG13G2 kit under PDK_ROOT, and
`signoff`):

    bash tools/setup.sh && make run     # the main job: netlists, the modulator's library, signoff run
    bash tools/setup.sh && make test    # the tests: the project's own tests, then the same run, judged

`tools/setup.sh` installs what the image may lack (make, patch, numpy, matplotlib) and fails on
a missing tool of the image (ngspice, xschem, Verilator, Yosys, Icarus Verilog, OpenVAF,
signoff, the kit). `make test` first runs `make unit` (the tests of the benches' and the
model's own measurements, `tests/test_*.py`), then `signoff run`; it passes when `signoff` ends
in SIGNOFF PASS or SIGNOFF OPEN (every failure is on the pending list) and fails otherwise. CI
(`.ci/run`) runs the second command and then prints `signoff/pending`. `make run` and `make
test` judge three configurations: the whole IP's (`signoff/sculptspread.toml`) and the two
drawn blocks' (`signoff/pfd.toml`, `signoff/cp_sw.toml`, run beside it); each must end in
SIGNOFF PASS or OPEN. The whole IP's run takes the machine's cores less two, the drawn blocks' one core each. In
the CI of d863766 (8 cores, about 47 minutes, nothing else running) the benches took 163 CPU
minutes (the sum of every bench's own `cpu_s`, the faults' reruns included): loop 56 (its tt
run 19, the two-run path 9 to 10 a corner), model 57 (31 for the five corners, 26 for the fault
lpf_rrep_double's reruns), detpump 17 (7 of them the fault pfd_own_reset's reruns), div 15, the
drawn blocks' own benches 10, osc 6, rtl 2. In the CI of 96f63e8, with other runs beside it,
the same benches took 251: the decks' CPU rises with the machine's load, so the 200 CPU minutes
CI is to stay within are not yet shown on a loaded or a 2-core machine (pending `ci_budget`,
W8). Bench model now also runs the counts read high and fits the ring with the output buffer in
its deck: in the CI of b4bc990 (about 55 minutes on 8 cores, nothing else running) the benches
took 197.5 CPU minutes, model 71 of them (36 for the five corners, 35 for the fault's reruns)
and loop 70; every figure of bench model there is the hand runs' in the table above.

Other targets: `make unit`, `make rtl` (the RTL bench alone), `make model-lib`, `make
model-cal-step` (the model's phase step calibrated at one temperature extreme and stepped at
the other), `make monitors CORNER=...`, `make detpump CORNER=...`, `make lpf CORNER=...`,
`make loop` (bench loop at tt by hand), `make layout`, `make crossings` (the blocks' shortest benches at the crossings, outside CI), `make flow` (the logic's OpenROAD flow), `make swaps` (the swap sequence), `make plots RUN=<a
loop run's folder> LABEL="<the run>"` (the lock transient PNG), `make phase_noise RUN=...
LABEL=...`, and each bench by hand: `SIGNOFF_CORNER=tt python3 bench/osc.py` (osc, div,
detpump, lpf, model, monitors, loop, rtl).

### signoff

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It runs
every bench of a configuration (`signoff/sculptspread.toml`, `signoff/pfd.toml`,
`signoff/cp_sw.toml`) at every corner of its locked limits file, checks the drawn blocks' DRC,
LVS and extraction, applies the planted faults, judges each row and prints a verdict as its
last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`, the one list of figures not yet met and of the
parts of the specification not built yet. While designing, one bench at one corner:
`signoff sim signoff/sculptspread.toml BENCH --corner tt`.

## Notes

`notes/` holds each design failure met, with its cause and fix, and each block's status;
`doc/design_review.rst` is the review table.
