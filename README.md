# sculptspread

sculptspread is a spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial
link on IHP SG13G2: a fractional-N charge-pump PLL that multiplies a 100 MHz reference to a
carrier of 2.815 to 2.990 GHz (nominally 2.960 GHz) and, when spreading, moves it down by 0.5%
in a triangle near 31.5 kHz. The loop is a precharged CMOS phase-frequency detector (DOWN
resets UP through a reset delay set by switched load, one reset event for both outputs), a
cascode charge pump with a bleed, a passive third-order filter of fixed rsil resistors whose
C1 is a bottom-plate-switched bank for RC calibration, a four-stage npn13G2 ring with 16
switched-capacitor bands and a fine tuning port, a divider of four 2/3 cells (two MOS CML, two
TSPC) with a ratio latch, a beta-multiplier bias and an HBT CML output buffer; a MASH-2
modulator and the control logic are synthesisable SystemVerilog. The specification is
"sculptspread: specification" (its rows, locked: `signoff/sculptspread.limits.toml`).

State of the work: every analog block is a first-cut transistor circuit, the modulator is
written and co-simulated, and the whole loop on transistors locks in CI at tt (bench loop,
every leaf on transistors, the modulator in d_cosim).
The control logic, the monitors, the behavioural model, the layout and the flow are not built
yet; `signoff/pending` lists every figure not met and every part not built.

## Block diagram

```
 REFCLK 100 MHz ─►┌─────┐ UP/UPB ┌────────┐ VT ┌──────────┐ VTR ┌─────────────────────┐
                  │ pfd │───────►│ cp_sw  ├───►│ lpf      ├────►│ ring: 4 x vco_cell  │─► outbuf ─► CKOUT_P/N
           DIV ──►│     │ DN/DNB │ cp_core│    │ R1,R3,Rrep│    │ bands B[3:0]        │   (HBT CML, VCC)
                  └─────┘        └────────┘    │ C1 bank  │     └──────────┬──────────┘
                   DLY[2:0]       TRIM, PRESET └──────────┘                │ ef (AC-coupled, VCM)
                                                RCODE[3:0]                 ▼
 ┌──────────────────────────┐  P_IN[3:0] ┌────────────────────────────────────────────────┐
 │ mash2 (RTL; in the loop  ├───────────►│ p_latch ► 2/3 cml ► 2/3 cml ► cml2cmos          │
 │ bench through d_cosim)   │◄───────────┤ ► 2/3 tspc ► 2/3 tspc   (16 + P: 27..31, /16)  │
 └──────────────────────────┘    DIV     └────────────────────────────────────────────────┘
   bias (beta multiplier): IT_RING, IT_CML, IT_BUF tail bias, VMID = VDD/2, VCM
```

| block | file | kind |
|---|---|---|
| pfd, cp_sw, cp_core, lpf, bias, vco_cell, ef, outbuf, div23_cml, cml2cmos, div23_tspc, p_latch | `xschem/src/CELL.spice` (source) drawn as `xschem/CELL.sch` and `.sym` | leaf cells |
| cp (pfd, pump, filter), ring (4 vco_cell, 4 ef), divider, the whole IP | `spice/cp.spice`, `spice/ring.spice`, `spice/divider.spice`, `spice/sculptspread.spice` | hand-written SPICE levels |
| mash2, cosim_top | `rtl/*.sv` | synthesisable SystemVerilog |
| benches | `bench/*.py` (plain ngspice decks inside) | command benches of `signoff` |

Each leaf's source is an annotated SPICE subcircuit, `xschem/src/CELL.spice`, with the reason
for each device's size beside it. `tools/xsch.py` draws it as an xschem schematic and symbol
(`xschem/CELL.sch`, `.sym`: generated, and they say so), every pin joined to its net by a
label; `make netlist` netlists those schematics with xschem into `build/netlist/CELL.spice`,
which is what the benches and `signoff` simulate. These generated schematics are not yet
schematics drawn by function (devices joined by wires); that redrawing, and the removal of
`tools/xsch.py`, is still to come (pending `schematics`).

## Results

Every row of the specification (`signoff/sculptspread.limits.toml`), judged by `signoff run
signoff/sculptspread.toml` at the five corners unless it names fewer. Every figure below is
from the schematic (transistor-level simulation of the xschem netlists; nothing is drawn or
extracted yet) unless it says otherwise; "worst" is over the corners the row names. The run
each figure comes from is named in its row: "CI of C" is `signoff run` in `.ci/run` on a
clean clone of commit C; "hand run" is the bench run alone at that corner (2026-12-20).

| row | limit | figure | result | from |
|---|---|---|---|---|
| range_low | osc.f_low_ghz <= 2.80 GHz | worst 2.626 GHz (ff_cold); tt 2.149 | met | schematic; CI of 42489fb |
| range_high | osc.f_high_ghz >= 3.00 GHz | worst 3.190 GHz (ss_hot); tt 3.891 | met | schematic; CI of 42489fb |
| band_overlap | osc.overlap_min >= 0.334 | worst 0.456 (ss_cold); tt 0.492 | met | schematic; CI of 42489fb |
| dead_zone | detpump.dead_zone_ps <= 30 ps | 0 ps at tt, 2 ps at ss_cold (hand runs of bench/detpump.py; not in the configuration) | pending: judged after extraction; not drawn | schematic |
| dead_zone_mismatch | detpump.dead_zone_ps <= 30 ps, 10 samples, tt | - | pending: not drawn; detpump not in the configuration | - |
| bw_low, bw_high, peaking | 3.0 to 5.0 MHz, <= 2.0 dB | - | pending: the model is not built | - |
| cold_lock | model.lock_us <= 15 us | - | pending: model and band search not built | - |
| phase_step | model.step_err_ps <= 20 ps | - | pending: model not built | - |
| spread_depth | model.spread_pct 0.45 to 0.55% | - | pending: model and tri_gen not built | - |
| random_jitter | model.rj_ps <= 15 ps rms | - | pending: model and budget not built | - |
| power | loop.power_mw <= 180 mW, tt | 36.6 mW (both supplies, output buffer loaded, last 32 reference cycles) | met | schematic, bench loop; CI of 42489fb |
| transistor_lock | loop.locked >= 1, tt | 1: ring 0.35 ppm from 29.6 x 100 MHz, 32-cycle mean edge error within 36.7 ps of its final 502 ps over the last 32 cycles | met | schematic, bench loop (every leaf on transistors, mash2 in d_cosim); CI of 42489fb |
| corner_lock | loop.locked >= 1, five corners | tt 1 (as transistor_lock); the other corners: no figure, the bench stops with an error (the two-run path is not built) | pending | schematic, bench loop; CI of 42489fb |
| model_tracking | loop.track_err_pct <= 20%, tt | - | pending: model not built | - |
| divider | div.errors <= 0 | tt 4 wrong periods of 26 (0 of 13 from 3.0 GHz; 4 of 13 from the ring's top band, 3.923 GHz: words 27 and 31 one input period long); ss_hot 0 of 26 (top band 3.214 GHz); ff_cold 13 of 26 (all 13 from the top band, 4.748 GHz); ss_cold and ff_hot: no DIV edge from either drive (bench error) | pending | schematic, bench div; CI of bc3b6da |
| rtl | rtl.failures <= 0 | 0 failures of 50 checks | met | RTL bench (Verilator, Yosys, d_cosim); CI of 42489fb |
| flow_setup, flow_hold, flow_drc | slack >= 0 ns, 0 DRC errors | - | pending: the flow is not built | - |
| rj_stretch (stretch) | model.rj_ps <= 13 ps | - | not measured (model) | - |
| ref_spur (stretch) | detpump.spur_dbc <= -35 dBc | - | not measured | - |

The lock transient of the whole loop on transistors (bench loop at tt: every leaf on
transistors, mash2 in d_cosim through Verilator, N = 29.6, spreading off), from the CI of
42489fb (schematic):

![lock transient](doc/lock_transient.png)

The run starts from the behavioural loop's locked filter voltages, moved by the frequency
error that a 125 ns pre-run of the same deck measures (the ring timed from 90 to 125 ns), with
the pump's reference gate held at its operating point until the release, the detector
cleared by a lone reference edge, and the reference train leading a divided edge by the
detector's measured zero-charge offset (529 ps at tt, a DC-held charge deck); it then runs
0.69 us on transistors alone and is judged over its last 64 reference cycles
(notes/loop-startup.md, notes/loop-start-state.md, notes/pump-startup.md).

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

## Review table

Each finding of the design review of the plan (R1 to R11), of the review of the first
transistor cut (T1 to T8) and of the review of the revised plan (V1 to V5), with the test or
run that answers it and where it stands. The second review's cases are in
`doc/design_review.rst`. "Schematic" figures are transistor-level simulations of the xschem
netlists, no layout.

| finding | test or run | result now |
|---|---|---|
| R1 filter time constants across corners | bench lpf (R1 C1 and the calibration code at the corner); RC calibration (rccal, rc_cal) and the model's five-corner bandwidth, peaking and step runs | the filter's resistors are fixed rsil and C1 is a 4-bit bottom-plate-switched bank, 10.8 to 46.8 pF (`notes/lpf-bank.md`); bench lpf (hand runs, schematic): R1 C1 270.7 ns at 1000, the best code within 0.24% (tt), 1.44% (ss_hot), 3.92% (ff_cold) of 270 ns; rccal, rc_cal and the model are not built; pending `R1` |
| R2 Kvco spread and the band plan | bench osc at five corners (kv_ratio, overlap_min); the model's bandwidth rows | three varactor segments in vco_cell; osc: overlap_min 0.456 to 0.508, kv_ratio 1.13 to 1.26 at four corners but 2.15 at ff_hot (CI of 304626d); Kv 228 to 735 MHz/V from band 15 to band 0 at tt (osc, hand run); pending `R2` |
| R3 band search resolution | RTL bench of band_search; the model's cold lock across band boundaries | not built yet; pending `R3` |
| R4 the phase step is large-signal | the model's step with fitted I_UP(VT), I_DN(VT); loop.track_err_pct | the pump holds 125.5 uA at VT 0.95 V and 124.6 uA at 0.25 V (bench/detpump.py, hand run, tt, schematic, first-cut filter); the model is not built yet; pending `R4` |
| R5 cycle slip near +2 pi | detpump blind_ps at five corners; the model's step at 8 modulator states | the detector now ends both outputs on one reset event: blind time 120 ps at tt and 200 ps at ss_cold, overlap 159 and 211 ps (bench/detpump.py, hand runs, schematic; `notes/pfd-one-event.md`), against 150 ps at the slowest corner; bleed 4.26% of Icp; open at ss_cold; pending `R5` |
| R6 ratio bits against the cells' sampling | div bench: P from a flop on the real DIV through delays 0.2 to 3 ns, swept word by word in one deck a drive | p_latch loads the whole word at the divided edge (`notes/div-load-edge.md`); bench div (CI of bc3b6da): 0 wrong periods of 13 from 3.0 GHz at tt, ss_hot and ff_cold with the word written 0.2 to 3.0 ns after DIV; no edge at ss_cold and ff_hot; pending `R6` with R9 |
| R7 drift and writes while locked | the model's drift and FREQ-write runs; RTL: DIV at 100.3 MHz | not built yet (pmon, vtmon, lock_det); pending `R7` |
| R8 FREQ clamp | RTL writes at and beyond both bounds | not built yet (regs); pending `R8` |
| R9 the divider at the search's top band | div bench driven by the ring at its top band, five corners | open: from the top band 4 wrong periods of 13 at tt (3.923 GHz, words 27 and 31), 0 at ss_hot (3.214 GHz), 13 of 13 at ff_cold (4.748 GHz); no DIV edge at ss_cold and ff_hot, at ss_cold cml2cmos's output held between 1.03 and 1.15 V (CI of bc3b6da; the converter's level from a probe deck, `notes/div-one-deck.md`); pending `R9` |
| R10 the transistor loop's CI time | bench loop's own run time, points and ms a point | bench loop at tt: 2849 s, 2786 CPU seconds (CI of 42489fb; main run 164,413 points at 14.6 ms a point), inside CI's time but over the 40 minutes set; pending `R10` |
| R11 jitter budget | model.rj_ps at five corners, by source | not built yet; pending `R11` |
| T1 bias tracks mobility | osc and div with the bias cell in their decks, swings at five corners | not done: osc and div still feed IT and VCM from ideal sources; pending `T1` |
| T2, V2 follower coupling caps | div amplitude at cell 1's gates, five corners | not done; pending `T2`, `V2` |
| T3 CML cells RC-limited at the top band | the divider row at five corners from the ring | open: as R9; pending `T3` |
| T4, V1 detector gain doubles near lock | detpump gain_ratio each side | fixed in pfd: one reset event; gain_ratio_up 1.04, gain_ratio_dn 1.06 at tt, 1.06 and 1.10 at ss_cold (bench/detpump.py, hand runs, schematic); the detector's charge is linear from -600 to +900 ps, 128.7 uA slope, zero at +530 ps (scratch sweep of detpump's charge deck, tt); blind time at ss_cold open (R5); pending `T4` until five corners run in the configuration |
| T5, V3 filter switches at mid-rail | bench lpf: spread of R1 C1 over VT 0.25 to 0.95 V at five corners; extreme node voltages of a 0.9-period step | no switch in any resistor; R1 C1 moves 0.0002% over VT at tt, ss_hot and ff_cold (bench lpf, hand runs); the step's node voltages are not simulated yet; pending `V3` |
| T6 pump switches too resistive | detpump's I_UP(VT), I_DN(VT) at the trim top, five corners | not done; pending `T6` |
| T7 the whole deck is slow | bench loop prints its MOS count, points, ms a point and run time | the deck has 490 MOS (846 in the first cut): the filter 4 (was 264), the detector 60 (was 156); the main run's 164,413 points at 14.6 ms a point (CI of 42489fb, tt), against 35 ms a point for 846 MOS in the first cut (`notes/loop-runtime.md`); met, but R10's time is not |
| T8 varactor overstress | osc: largest gate-to-channel voltage of the sg13_lv devices on VCC nets | not done; pending `T8` |
| V4 the two-run path | ten transistor cycles against the behavioural loop | not built (the corners other than tt); pending `V4` and `corner_lock` |
| V5 the transistor runs in CI | one whole run at tt from a ~100 ps start error | bench loop as above: 0.69 us, started at the detector's zero-charge offset from the behavioural loop's state (a hand run started 100 ps from it had not settled to 100 ppm in 0.69 us); the model and the ~100 ps step comparison are not built; pending `V5` |

## Using it

Two commands, on a fresh machine of the project's kind (the chip tools image: ngspice 45,
xschem, Verilator, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

    bash tools/setup.sh && make run     # the main job: netlists, the modulator's library, signoff run
    bash tools/setup.sh && make test    # the tests: the same run, judged

`tools/setup.sh` installs what the image may lack (make, patch, numpy, matplotlib) and fails on
a missing tool of the image (ngspice, xschem, Verilator, Yosys, signoff, the kit). `make test`
passes when `signoff` ends in SIGNOFF PASS or SIGNOFF OPEN (every failure is on the pending
list) and fails otherwise. CI (`.ci/run`) runs the second command and then prints
`signoff/pending`. Bench loop at tt is the longest run, about 48 minutes. The CI of
bc3b6da took about 54 minutes on 8 cores and 128 CPU minutes in its benches (the sum of their
`cpu_s`: loop 48, div 42, osc 38, rtl 0.5), against CI's 120 minutes and 200 CPU minutes.

Other targets: `make rtl` (the RTL bench alone), `make loop` (bench loop at tt by hand),
`make swaps` (the swap sequence), `make plots RUN=<a loop run's folder> LABEL="<the run>"`
(the lock transient PNG), and each bench by hand: `SIGNOFF_CORNER=tt python3 bench/osc.py`
(osc, div, detpump, lpf, loop, rtl). Every bench prints its own CPU seconds (`cpu_s`: its
own and its ngspice runs').

### signoff

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It runs
every bench of `signoff/sculptspread.toml` at every corner of the locked limits file, judges
each row and prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`, the one list of figures not yet met and of the
parts of the specification not built yet. While designing, one bench at one corner:
`signoff sim signoff/sculptspread.toml BENCH --corner tt`.

## Notes

`notes/` holds each design failure met, with its cause and fix, and each block's status;
`doc/design_review.rst` the cases of the second design review.
