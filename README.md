# sculptspread

sculptspread is a spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial
link on IHP SG13G2: a fractional-N charge-pump PLL that multiplies a 100 MHz reference to a
carrier of 2.815 to 2.990 GHz (nominally 2.960 GHz) and, when spreading, moves it down by 0.5%
in a triangle near 31.5 kHz. The loop is a precharged CMOS phase-frequency detector (DOWN
resets UP, 3-bit reset delay), a cascode charge pump with a bleed, a passive third-order filter
with RC calibration (planned), a four-stage npn13G2 ring with 16 switched-capacitor bands and a fine
tuning port, a divider of four 2/3 cells (two MOS CML, two TSPC) with a ratio latch, a
beta-multiplier bias and an HBT CML output buffer; a MASH-2 modulator and the control logic
are synthesisable SystemVerilog. The specification is `../shared/specification.md` (locked
rows: `signoff/sculptspread.limits.toml`), the plan `../shared/architecture.md`.

This is the first end-to-end cut (issue 2), still in progress: every analog block is a
first-cut transistor circuit, the modulator is written and co-simulated, and the whole
transistor loop has a bench (bench loop) whose run does not yet fit CI's time, so it has given
no lock or power figure yet. The control logic, the behavioural model, the layout and the flow
come with later issues; `signoff/pending` says what is not met or not built.

## Block diagram

```
 REFCLK 100 MHz ─►┌─────┐ UP/UPB ┌────────┐ VT ┌──────────┐ VTR ┌─────────────────────┐
                  │ pfd │───────►│ cp_sw  ├───►│ lpf      ├────►│ ring: 4 x vco_cell  │─► outbuf ─► CKOUT_P/N
           DIV ──►│     │ DN/DNB │ cp_core│    │ R1,R3,Rrep│    │ bands B[3:0]        │   (HBT CML, VCC)
                  └─────┘        └────────┘    └──────────┘     └──────────┬──────────┘
                   DLY[2:0]       TRIM, PRESET  RCODE[3:0]                 │ ef (AC-coupled, VCM)
                                                                           ▼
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
which is what the benches and `signoff` simulate.

## Results

Every row of the specification (`signoff/sculptspread.limits.toml`), judged by `signoff run
signoff/sculptspread.toml` at the five corners unless it names fewer. Figures come from `signoff run` in `.ci/run` on a clean clone (commit 304626d, 2026-12-20: bench osc at five corners, bench rtl; bench div was stopped there by its then 15-minute limit) and from hand runs where a row says so. Every figure
below is from the schematic (transistor-level simulation of the xschem netlists; nothing is
drawn or extracted yet) unless it says otherwise; "worst" is over the corners the row names.

| row | limit | figure | result | from |
|---|---|---|---|---|
| range_low | osc.f_low_ghz <= 2.80 GHz | worst 2.626 GHz (ff_cold); tt 2.149 | met | schematic, bench osc |
| range_high | osc.f_high_ghz >= 3.00 GHz | worst 3.190 GHz (ss_hot); tt 3.891 | met | schematic, bench osc |
| band_overlap | osc.overlap_min >= 0.334 | worst 0.456 (ss_cold); tt 0.492 | met | schematic, bench osc |
| dead_zone | detpump.dead_zone_ps <= 30 ps | 0 ps at tt (bench/detpump.py, hand run, not in the configuration) | pending: judged after extraction; not drawn | schematic |
| bw_low, bw_high, peaking | 3.0 to 5.0 MHz, <= 2.0 dB | - | pending: the model is not built | - |
| cold_lock | model.lock_us <= 15 us | - | pending: model and band search not built | - |
| phase_step | model.step_err_ps <= 20 ps | - | pending: model not built | - |
| spread_depth | model.spread_pct 0.45 to 0.55% | - | pending: model and tri_gen not built | - |
| random_jitter | model.rj_ps <= 15 ps rms | - | pending: model and budget not built | - |
| power | loop.power_mw <= 180 mW, tt | not measured: bench loop's CI run was stopped at its 110-minute limit | pending (R10) | schematic, bench loop |
| transistor_lock | loop.locked >= 1, tt | not measured: as power | pending (R10) | schematic, bench loop (mash2 in d_cosim) |
| model_tracking | loop.track_err_pct <= 20%, tt | - | pending: model not built | - |
| divider | div.errors <= 0 | tt: 14 wrong periods of 99 (0 of 60 at 3.0 GHz; 14 of 39 from the ring's top band, 3.92 GHz: words 27 and 31 one long), hand run `python3 bench/div.py`; other corners in CI | pending | schematic, bench div |
| rtl | rtl.failures <= 0 | 0 failures of 50 checks | met | RTL bench (Verilator, Yosys, d_cosim) |
| flow_setup, flow_hold, flow_drc | slack >= 0 ns, 0 DRC errors | - | pending: the flow is not built | - |
| rj_stretch (stretch) | model.rj_ps <= 13 ps | - | not measured (model) | - |
| ref_spur (stretch) | detpump.spur_dbc <= -35 dBc | - | not measured | - |

The whole loop on transistors (bench loop: every leaf on transistors, mash2 in d_cosim
through Verilator, N = 29.6) has not yet given a figure: its CI run was stopped at the bench's
110-minute limit during the 0.77 us main run (notes/loop-runtime.md), so the bench is out of
the signoff configuration until it fits (`make loop` runs it by hand). There is no lock
transient plot yet. A 0.12 us development run at ratio 30 (build/work/lt_n30, tt, schematic)
tracked: the edge error went 0.415, 0.536, 0.566, then back to 0.406 ns over ten reference
cycles with VT near 0.707 V, the ring having started 1.2% slow; see notes/loop-startup.md.

## Bring-up: the loop closed on behavioural blocks, then swapped one block at a time

`make swaps` (`bench/swaps.py`) closes the loop on the stand-ins of `bench/behav.py` (an ideal
tri-state detector, ideal pump sources and switches, an ideal RC filter, ideal bias sources, a
counter for the divider with the modulator inside, a phase-integrating ring fitted to the
osc bench's curve, a linear output buffer), then swaps in the transistor blocks one at a time
in the order below, each run judged like the loop bench but over 16 reference cycles. The last
step, every block on transistors, is the loop bench itself.

The first runs of the sequence (tt, schematic, 0.40 us after the reference starts) did not
meet the lock figure at any step; the table and what the waveforms show are in
`notes/loop-swaps.md`. The behavioural loop itself locks (phase slope below 10 ppm over its
last 2 us).

## Review table

Each finding of the design review (`../shared/design-review.md`) with the test or run that
answers it, and where it stands after this cut. "Schematic" figures are transistor-level
simulations of the xschem netlists, no layout.

| finding | test or run | result now |
|---|---|---|
| R1 filter time constants across corners | RC calibration (rccal, rc_cal) and the model's five-corner bandwidth, peaking and step runs | not built yet: the filter's R1, R3 and R_rep are switched rsil strings (16 taps, 7% geometric steps, `xschem/src/lpf.spice`) held at the mid code; pending `R1` |
| R2 Kvco spread and the band plan | bench osc at five corners (kv_ratio, overlap_min); the model's bandwidth rows | three varactor segments in vco_cell; osc (signoff run, schematic): overlap_min 0.456 to 0.508, kv_ratio 1.13 to 1.26 at four corners but 2.15 at ff_hot, Kv 228 to 735 MHz/V from band 15 to band 0 at tt; pending `R2` |
| R3 band search resolution | RTL bench of band_search; the model's cold lock across band boundaries | not built yet; pending `R3` |
| R4 the phase step is large-signal | the model's step with fitted I_UP(VT), I_DN(VT); loop.track_err_pct | the pump holds 125.5 uA at VT 0.95 V and 124.6 uA at 0.25 V (bench/detpump.py, hand run, tt, schematic); the model is not built yet; pending `R4` |
| R5 cycle slip near +2 pi | detpump blind_ps at five corners; the model's step at 8 modulator states | open: bleed 4.55% of Icp, but blind time 370 ps and overlap 503 ps at tt (bench/detpump.py, hand run, schematic) against 150 ps; pending `R5` |
| R6 ratio bits against the cells' sampling | div bench: P from a flop on the real DIV through 0.2 to 3 ns | p_latch loads the whole word at the divided edge (cell 4's modulus pulse, `notes/div-load-edge.md`); 0 wrong periods of 60 at 3.0 GHz over delays 0.2, 1.0, 2.0, 3.0 ns (hand run, tt); pending `R6` with R9 |
| R7 drift and writes while locked | the model's drift and FREQ-write runs; RTL: DIV at 100.3 MHz | not built yet (pmon, vtmon, lock_det); pending `R7` |
| R8 FREQ clamp | RTL writes at and beyond both bounds | not built yet (regs); pending `R8` |
| R9 the divider at the search's top band | div bench driven by the ring at its top band, five corners | open: 14 wrong periods of 39 at tt from the ring's top band (3.92 GHz), words 27 and 31 one long (hand run); the first cell misses edges at ff_cold's 4.7 GHz (probe decks, `notes/div-cml-fast.md`); pending `R9` |
| R10 the transistor loop's CI time | bench loop's own run time | open: over 110 minutes in CI (stopped); pending `R10` |
| R11 jitter budget | model.rj_ps at five corners, by source | not built yet; pending `R11` |

The cases of the second review (issue 4) are in `doc/design_review.rst`; none of their parts
is built yet but the divider's side of case 4 (pending `review2-1` to `review2-4`).

## Using it

Two commands, on a fresh machine of the project's kind (the chip tools image: ngspice 45,
xschem, Verilator, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

    bash tools/setup.sh && make run     # the main job: netlists, the modulator's library, signoff run
    bash tools/setup.sh && make test    # the tests: the same run, judged

`tools/setup.sh` installs what the image may lack (make, patch, numpy, matplotlib) and fails on
a missing tool of the image (ngspice, xschem, Verilator, Yosys, signoff, the kit). `make test`
passes when `signoff` ends in SIGNOFF PASS or SIGNOFF OPEN (every failure is on the pending
list) and fails otherwise. CI (`.ci/run`) runs the second command and then prints
`signoff/pending`. A whole run takes about 40 minutes on 8 cores, most of it bench div's
ring-driven decks.

Other targets: `make rtl` (the RTL bench alone), `make swaps` (the swap sequence, below),
`make plots RUN=<a loop run's folder> LABEL="<the run>"` (the lock transient PNG), and each
bench by hand: `SIGNOFF_CORNER=tt python3 bench/osc.py` (osc, div, detpump, loop, rtl).

### signoff

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). It runs
every bench of `signoff/sculptspread.toml` at every corner of the locked limits file, judges
each row and prints a verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means every failure is on `signoff/pending`, the one list of figures not yet met and of the
parts of the specification not built yet. While designing, one bench at one corner:
`signoff sim signoff/sculptspread.toml BENCH --corner tt`.

## Notes

`notes/` holds each design failure met, with its cause and fix, and each helper block's
status; `doc/design_review.rst` the cases of the second design review (issue 4).
