# sculptspread: datasheet

Spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial link, IHP SG13G2.
First transistor cut: every analog block is a schematic in the whole IP's simulations; the
detector (`pfd`) and the pump switches (`cp_sw`) are also drawn, and their extracted layouts
are checked in their own configurations (section 11).

**How to read the figures.** Every figure names the run that made it and its source:
*schematic* (transistor-level simulation of the xschem netlists), *model* (the behavioural
loop fitted, in the same run, to the transistor blocks at the corner) or *extracted* (the
drawn block's layout, extracted). Runs:

- **CI of d9ae082**: `signoff run signoff/sculptspread.toml` (with `signoff/pfd.toml` and
  `signoff/cp_sw.toml` for the drawn blocks) in CI on a clean clone of commit d9ae082,
  2026-12-21; the figures are each bench's printed lines in its `command.log` and signoff's
  own tables of that run.
- **hand runs**: a bench run alone at a corner, 2026-12-21, named where used (the notes they
  come from are cited).

**The logic in the CI of d9ae082.** In that run the logic (`rtl/`) was a pipelined cut that
has since been withdrawn: with it, bench model's cold start at 2.960 GHz at ff_hot locked
only after 45.3 us (row cold_lock missed there). The present logic returns to the cut before
it. Run by hand with the same run's netlists and model header at ff_hot, it locks in 7.11 us
at all three carriers (bench model, hand run, 2026-12-21, model; its other figures are in
section 5). Every other figure that benches model, loop and rtl (the benches that run the
logic) printed in that run is of the withdrawn cut; the present logic has not been through
them in a CI run. Benches osc,
detpump and div do not run the logic.

A figure that no run has printed is written *not measured*. Nothing here is a guaranteed
limit of silicon: it is the state of a design in progress.

## 1. What it is

A fractional-N charge-pump PLL that multiplies a 100 MHz reference to a carrier programmable
from 2.815 to 2.990 GHz (nominally 2.960 GHz) in steps of 100 MHz / 2^20 (95.4 Hz), and,
when spreading, moves it down by 0.5% in a triangle near 31.5 kHz (lowest output
2.801 GHz). Supplies 1.2 V (CMOS) and 1.5 V (HBT blocks), each within 5%, -40 to 125 C
("sculptspread: specification").

Signal path, in words:

1. **Detector** (`pfd`, VDD): a precharged CMOS phase-frequency detector in which DOWN resets
   UP and UP resets DOWN through a 3-bit reset delay set by switched load (DLY[2:0]); both
   outputs fall on one reset event. Differential UP/UPB, DN/DNB.
2. **Charge pump** (`cp_sw` switches, `cp_core` core, VDD): cascode current sources steering
   into VT or into a dump node that follows VT; Icp = k VMID / R_rep (a replica of the
   filter's R1), about 125 uA, with a 4-bit geometric trim (TRIM[3:0]: 0.71 to 1.42 x by design,
   0.70 to 1.37 x in bench model's fit at tt, the fit file of the CI of d9ae082) and a
   sinking bleed of about 4.5% of Icp; PRESET turns the sources and the bleed off and holds
   VT at the dump buffer's copy of VMID (within 4 mV at the five corners), while the detector
   runs on during the band search.
3. **Loop filter** (`lpf`): passive third order, rsil resistors R1 9 kOhm and R3 2 kOhm
   (fixed), C1 a bottom-plate-switched cap_cmim bank set by RCODE[3:0]
   (C1 = (9 + 2 RCODE) x 1.2 pF, 30 pF at code 1000), C2 1 pF, C3 1 pF.
4. **Ring oscillator** (`ring` level: 4 `vco_cell`, VCC): a four-stage differential npn13G2
   ring with rppd loads, a 16-band binary cap_cmim bank (B[3:0], 0000 the fastest) and an
   AC-coupled varactor fine-tuning port (VT) in three offset segments.
5. **Emitter followers** (`ef`, 4, VCC and VDD): one per stage (one live, three dummies of
   equal load), AC-coupled to the divider's CML input at VCM.
6. **Divider** (`divider` level): a ratio latch (`p_latch`), two MOS CML 2/3 cells
   (`div23_cml`; cell 1 is two leaves in parallel), a CML-to-CMOS converter (`cml2cmos`) and
   two TSPC 2/3 cells (`div23_tspc`): ratio 16 + P, P[3:0] = 11..15 (27 to 31) when
   running, 0 (divide by 16) during the band search.
7. **Output buffer** (`outbuf`, VCC): HBT CML into the serializer's input (CKOUTP/CKOUTN).
8. **Bias** (`bias`, VDD and VCC): a beta-multiplier core with start-up; the tail references
   IT_RING, IT_CML, IT_BUF are V/R references in rppd, so each CML and ring swing is VMID
   times a resistor ratio; VMID = VDD/2, VCM for the followers.
9. **Monitors** (drawn by hand as schematics): `rccal`, a replica of R1 C1 timed against REF
   for the RC calibration; `vtmon`, clocked window comparators on VT (HI 0.83, LO 0.37,
   CHI 0.75, CLO 0.45 V); `pmon`, a late-phase flag (LATE when UP or DN is still high
   1.5 ns after its edge). They are not yet joined into `spice/sculptspread.spice`.
10. **Logic** (`rtl/`, synthesisable SystemVerilog, REF and DIV clocks): APB registers, the
    start-up sequencer, RC calibration, band search, pump trim per band, lock and
    loss-of-lock detection, the triangle generator and a 20-bit MASH 1-1 (MASH-2) whose
    output -1..+2 is added to the integer part of N = 28.0 to 29.9.

The block diagram is in the README (section "Block diagram").

## 2. Pins and supplies

### 2.1 Analog macro (`spice/sculptspread.spice`, subcircuit `sculptspread`)

| pin | dir | domain | function |
|---|---|---|---|
| REF | in | VDD | 100 MHz reference, CMOS levels |
| EN | in | VDD | bias on (from the logic's `en`) |
| B3..B0 | in | VDD | ring band; 0000 the fastest (logic `band`) |
| TRIM3..TRIM0 | in | VDD | pump current trim in geometric steps, 0000 the lowest (logic `trim`) |
| RCODE3..RCODE0 | in | VDD | C1 code, C1 = (9 + 2 RCODE) x 1.2 pF (logic `rcode`) |
| DLY2..DLY0 | in | VDD | detector reset delay (logic `dly`, reset 011) |
| PRESET | in | VDD | holds VT at VMID (logic `preset`) |
| P_IN3..P_IN0 | in | VDD, DIV domain | ratio word less 16, valid 0.2 to 3 ns after DIV's rising edge (logic `p`) |
| DIV | out | VDD | divided clock, near 100 MHz in lock (to the logic's `div_clk`) |
| CKOUTP, CKOUTN | out | VCC | HBT CML carrier output to the serializer |
| VT | analog | - | the pump's output node, for probing only |
| VDD | supply | | 1.2 V +-5%: detector, pump, divider, bias, monitors, logic; the followers and the bias use both supplies |
| VCC | supply | | 1.5 V +-5%: ring, followers, output buffer |
| VSS | ground | | |

Output buffer, design values from its source comments (not measured by any bench): 4 mA tail,
100 Ohm loads, 0.4 V swing a side; the load it is sized for is the serializer's input,
2 x 60 fF plus a 200 um line.

### 2.2 Logic (`rtl/sculpt_logic.sv`, module `sculpt_logic`, VDD)

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | REF, 100 MHz; clocks APB and every module but mash2, tri_gen and the crossings' DIV sides |
| div_clk | in | 1 | DIV from the analog macro; clocks mash2, tri_gen, the DIV sides of the crossings |
| rst_n | in | 1 | power-on reset, active low, asynchronous assertion, released in each domain through its own synchroniser |
| psel, penable, pwrite | in | 1 each | APB, PCLK = REF |
| paddr | in | [7:2] | word address (PADDR[1:0] not decoded) |
| pwdata | in | 32 | |
| prdata | out | 32 | |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | unmapped address, a clamped write, or a STATUS write with no clear bit |
| rc_trip | in | 1 | rccal TRIP (asynchronous; two-flop synchronisers on both REF edges) |
| vt_hi, vt_lo, vt_chi, vt_clo | in | 1 each | vtmon flags (asynchronous; two-flop synchronisers) |
| late | in | 1 | pmon LATE (asynchronous; two-flop synchroniser) |
| p | out | [3:0] | ratio word to P_IN, from mash2's DIV-domain register |
| band, trim, rcode | out | [3:0] each | to B, TRIM, RCODE (REF-domain flops) |
| dly | out | [2:0] | to DLY |
| preset, en | out | 1 each | to PRESET, EN |
| rc_en, rc_start | out | 1 each | rccal EN and START |
| lock, drift, err | out | 1 each | STATUS.LOCK, STATUS.DRIFT, any of ERR, RC_ERR, BAND_ERR |
| state | out | [3:0] | the sequencer's state (section 4) |

rccal's own RCODE pins are tied to 1000 (the calibration times the replica at the mid code).
The IP's whole top (analog macro, monitors and logic joined) is not built yet; its
integrator-facing pins will be REF, rst_n, APB, lock/drift/err/state, CKOUTP/N and the
supplies.

## 3. Register map (`rtl/regs.sv`)

32-bit words, byte addresses, APB clocked by REF (a write is taken on the rising REF edge with
PSEL, PENABLE and PWRITE high; PREADY is always 1). Unmapped addresses answer PSLVERR and
change nothing.

| addr | name | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | EN | 0 | RW | enable: the sequencer leaves OFF; EN low returns to OFF from any state |
| | | 1 | AUTO | 0 | RW | automatic recovery: a loss, a drift, a WAIT_LOCK time-out or a FREQ/SSC write restarts the band search |
| | | 2 | SSC_EN | 0 | RW | spreading on once LOCKED |
| | | 3 | MANUAL | 0 | RW | skip the search and the recentring: band MBAND, trim position MPOS |
| | | 7:4 | MBAND | 0 | RW | the band used with MANUAL |
| | | 9:8 | MPOS | 0 | RW | the trim table's in-band position used with MANUAL |
| 0x04 | FREQ | 24:0 | N | 29.6 (31037850) | RW | ratio N, 5.20 fixed point; f_out = N x 100 MHz |
| 0x08 | SSC | 9:0 | DEPTH | 328 | RW | spread depth d in units of 2^-16 (328 = 0.5005%) |
| | | 26:16 | HALF | 1587 | RW | the triangle's half-period in DIV cycles (1587: 31.5 kHz); below 16 is stored as 16 with ERR and PSLVERR |
| 0x0C | PFD_DLY | 2:0 | DLY | 011 | RW | detector reset delay code |
| 0x10 | STATUS | 0 | LOCK | 0 | RO | lock_det's lock flag |
| | | 1 | DRIFT | 0 | R/W1C | in LOCKED, a loss or a vtmon HI/LO flag lasted 256 REF cycles with HI or LO present |
| | | 2 | ERR | 0 | R/W1C | a write was clamped (FREQ or HALF) |
| | | 3 | RC_ERR | 0 | R/W1C | the replica tripped before START or not within 160 cycles |
| | | 4 | BAND_ERR | 0 | R/W1C | the chosen band misses the target by more than 1/32 |
| | | 11:8 | BAND | 1000 | RO | the band in use |
| | | 15:12 | RCODE | 1000 | RO | the C1 code in use |
| | | 23:16 | LOL | 0 | RO | loss-of-lock count, saturating at 255 |
| | | 27:24 | STATE | 0 | RO | the sequencer's state (section 4) |
| | | 31:28 | TRIM | table | RO | the pump trim in use |
| 0x20..0x3C | TRIM table | word i | | `rtl/trim_pkg.sv` | RW | band 2i in bits 15:0 and band 2i + 1 in 31:16, 4 bits a position (position 0 lowest) |

A STATUS write must set at least one of bits 1 to 4 (else PSLVERR); an event in the same
cycle wins over the clear. FREQ clamp: N <= floor(29.9 x 2^20), and N >= 28.0, or with
SSC_EN the least N for which N (1 - d) stays at or above 28.0 (to within 3 LSB); a write to
FREQ, SSC or CTRL that leaves N outside stores the bound, sets ERR and answers PSLVERR.
The TRIM table's reset values and the search's SEARCH_SPLIT are generated by
`rtl/trim_table.py` from bench model's fits in hand runs at the five corners on the schematic
netlists of 17:10 UTC, 2026-12-23 (the ring as the level loads it, on 17 VT points, and
shifted by up to one count either way; the search's counts at the VT that PRESET holds); the
bandwidth and peaking rows with them: section 5.

## 4. Modes and sequence (`rtl/seq.sv`, REF = 10 ns)

| code | state | what happens | time |
|---|---|---|---|
| 0 | OFF | EN low; the ring, divider and output buffer unbiased (the pump's reference and the bias cell's VMID and VCM dividers stay on, and the pump drives VT while UP or DN is on) | - |
| 1 | BIAS | analog enabled, PRESET on (VT at VMID), modulator held (divide by 16) | 40 cycles, 0.4 us |
| 2 | RC_CAL | rccal on for 8 cycles, then START; the trip is timed to +-1/4 cycle and RCODE = round((25 T_nom / T - 9) / 2), T_nom 27.50 cycles; time-out 160 cycles (RC_ERR, RCODE kept) | about 0.6 us |
| 3 | SEARCH | successive approximation over B from bit 3, each trial 16 cycles to settle and 64 cycles of DIV counting (about 70 with the handshakes), target N (1 - d/2) with SSC_EN; of the last kept band B and the last refused B + 1, B + 1 when the target lies under SEARCH_SPLIT[B] / 16 of the way from B + 1's count to B's (a constant of the design: where each band would lock with more of the ring's gain), and a 2-bit in-band position for the trim table | 5 trials, about 0.9 us each |
| 4 | CLOSE | loop closed, modulator on, trim from the table | 150 cycles, 1.5 us |
| 5 | RECENTRE | only if vtmon says VT > 0.75 V (one band faster, position 0) or VT < 0.45 V (one band slower, position 3) | 150 cycles, 1.5 us |
| 6 | WAIT_LOCK | until LOCK: 128 cycles with no LATE and DIV counts of 64 +-1 over 64-cycle windows; time-out to SEARCH (AUTO) or FAULT | lock detection >= 1.28 us; time-out 600 cycles, 6 us |
| 7 | LOCKED | spreading on with SSC_EN; every 32768 cycles (328 us) rccal is timed again and RCODE moves one code toward the new best | - |
| 8 | FAULT | no band within reach (BAND_ERR), or WAIT_LOCK timed out without AUTO; the loop stays closed on the best band until a write | - |

Loss and restart: lock_det drops LOCK (and counts a loss in STATUS.LOL) on 4 LATE flags in 16
cycles or a count off by 2. In LOCKED, a loss counted over the cycles in which lock_det is not
quiet, or a vtmon HI/LO flag held without a break, that lasts 256 cycles (2.56 us) sends the
sequencer back to SEARCH with AUTO (spreading off) and, with HI or LO present, sets DRIFT. A
0.9-period phase step or a 1.5 us burst of LATE is ridden out. A write to FREQ or SSC (or a
CTRL write changing SSC_EN, MANUAL, MBAND or MPOS) from SEARCH on restarts the search with
AUTO, closes the loop on MBAND with MANUAL, and is used directly otherwise.

Flags seen by the integrator: `lock` (STATUS.LOCK), `drift` (STATUS.DRIFT), `err`
(ERR | RC_ERR | BAND_ERR), `state` (the table above), STATUS.LOL, PSLVERR on a refused or
clamped write.

Cold lock, band search included, worst of the three carriers (bench model, model): 7.10 us at
tt, 7.10 to 8.49 us at tt, ss_hot, ff_cold and ss_cold (CI of d9ae082, withdrawn logic);
at ff_hot 45.3 us in that CI run with the withdrawn logic, and 7.11 us at all three carriers
with the present logic (hand run; row cold_lock, section 5).

## 5. Figures against the specification

Every row of `signoff/sculptspread.limits.toml` (the specification's rows, locked), at the five
corners unless the row names fewer. Values from the CI of d9ae082 unless the column says
otherwise; the model rows, the loop rows and the rtl row of that run are of the withdrawn
logic (see "The logic in the CI of d9ae082" above). Bold: the worst corner. A row not met, or
with no value, is marked so.

| row | figure, limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | status | run, source |
|---|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz <= 2.80 GHz | 2.1224 | 1.6979 | **2.6459** | 1.8381 | 2.4739 | met | CI of d9ae082, bench osc, schematic |
| range_high | osc.f_high_ghz >= 3.00 GHz | 3.9155 | **3.0677** | 4.9119 | 3.3612 | 4.4112 | met | CI of d9ae082, bench osc, schematic |
| band_overlap | osc.overlap_min >= 0.334 band | 0.593 | 0.518 | 0.656 | **0.420** | 0.613 | met | CI of d9ae082, bench osc, schematic |
| dead_zone | detpump.dead_zone_ps <= 30 ps | 0 | 0 | 0 | 0 | 0 | met on the schematic; the row asks for the extracted detector and switches, which this configuration does not simulate yet (section 11); with both extracted (hand runs, notes/level-extracted.md): 0 ps at four corners, 5 ps at ss_cold | CI of d9ae082, bench detpump, schematic |
| dead_zone_mismatch | detpump.dead_zone_ps <= 30 ps, 10 samples at tt | 0 in all ten samples (5 ps grid; charge noise 0.003 to 0.032 fC) | | | | | met on the schematic; not judged on the extracted cells as the row asks (section 11); with both extracted (hand run): nine samples 0 ps, sample 5 a bench error (start-up charge, dead zone undecided) | CI of d9ae082, bench detpump, schematic |
| bw_low | model.bw_min_mhz >= 3.0 MHz | 4.263 | 4.299 | 4.488 | **3.211** | 3.848 | met | CI of d9ae082, bench model, model |
| bw_high | model.bw_max_mhz <= 5.0 MHz | 4.667 | **4.802** | 4.716 | 4.661 | 4.665 | met | CI of d9ae082, bench model, model |
| peaking | model.peaking_db <= 2.0 dB | 1.370 | **1.656** | 1.234 | 1.597 | 1.612 | met | CI of d9ae082, bench model, model |
| cold_lock | model.lock_us <= 15 us | 7.100 | 8.150 | 8.490 | 7.100 | **45.300** | **not met** at ff_hot in the CI of d9ae082 (withdrawn logic: 2.960 GHz locked after 45.3 us, 2.815 and 2.990 GHz after 7.11 us); the present logic: 7.11 us at all three carriers at ff_hot (hand run), not yet shown by a CI run | CI of d9ae082, bench model, model; ff_hot also hand run |
| phase_step | model.step_err_ps <= 20 ps | 24.07 | 37.16 | 18.20 | **114.24** | 59.07 | **not met** at tt, ss_hot, ss_cold, ff_hot | CI of d9ae082, bench model, model |
| spread_depth | model.spread_pct 0.45 to 0.55% | 0.5069 | 0.5049 | **0.5210** | 0.5052 | 0.5047 | met | CI of d9ae082, bench model, model |
| random_jitter | model.rj_ps <= 15 ps rms | 10.216 | 9.127 | **12.029** | 8.248 | 8.572 | met (an estimate, section 9) | CI of d9ae082, bench model with model/budget.py, model |
| power | loop.power_mw <= 180 mW, tt | 42.541 | | | | | met | CI of d9ae082, bench loop (tt run), schematic |
| transistor_lock | loop.locked >= 1, tt | 1 | | | | | met | CI of d9ae082, bench loop (tt run), schematic |
| corner_lock | loop.locked >= 1 | 1 (the tt run) | bench error (no divided edge captured after 70 ns in the whole deck) | 0 (net charge per cycle 98.6% rms off the behavioural loop's, limit 20%; ring's mean frequency 8.94% off, limit 0.5%) | 0 (charge 106.6% off; one cycle with the wrong count) | 0 (charge 100.4% off) | **not met** away from tt; signoff reports the row not measured (one of five runs gave no value) | CI of d9ae082, bench loop, schematic; the two-run path away from tt |
| model_tracking | loop.track_err_pct <= 20%, tt | 150.1 | | | | | **not met** | CI of d9ae082, bench loop (tt run), schematic against model |
| divider | div.errors <= 0 | 0 | 0 | 0 | 0 | 0 | met | CI of d9ae082, bench div, schematic |
| rtl | rtl.failures <= 0 | 0 of 164 checks | | | | | met (withdrawn logic; the present logic not run in CI) | CI of d9ae082, bench rtl (Verilator, Icarus, Yosys, d_cosim) |
| flow_setup | flow.setup_slack_ns >= 0 | -5.06 ns at the slow Liberty corner, +1.17 ns at the fast | | | | | **not met**; not measured in CI (bench flow is not in the configuration: about 137 CPU minutes) | flow run of 2026-12-21 09:58 UTC, hand run on the cut of `rtl/` before the withdrawn pipelined one (the present logic returns to it), routed layout with OpenRCX parasitics, the SDC of that time (notes/flow-slow-corner-setup.md) |
| flow_hold | flow.hold_slack_ns >= 0 | +0.003 ns at slow, +0.056 ns at fast | | | | | met in that hand run; not measured in CI (as flow_setup) | as flow_setup |
| flow_drc | flow.drc_errors <= 0 | no value | | | | | **not measured**: the kit's DRC deck ran over 14 minutes on the routed GDS without finishing and was stopped | as flow_setup |
| rj_stretch (stretch) | model.rj_ps <= 13 ps rms | 10.216 | 9.127 | **12.029** | 8.248 | 8.572 | met | as random_jitter |
| ref_spur (stretch) | detpump.spur_dbc <= -35 dBc | -31.85 | -36.17 | **-28.86** | -31.56 | -34.60 | met at ss_hot only | CI of d9ae082, bench detpump (ring's gain and tuning-port load from the same run), schematic |

Bench model at ff_hot with the present logic (hand run, 2026-12-21, the CI of d9ae082's
netlists and model header, model): lock_us 7.110 (7.11 us at 2.815, 2.960 and 2.990 GHz),
bw_min_mhz 4.026, bw_max_mhz 4.665, peaking_db 1.568, step_err_ps 59.07, spread_pct 0.5058,
tri_nonlin_pct 2.142, track_err_ps 18.20, rj_ps 8.839; every row but phase_step met there.
No figure of the present logic at another corner is given here.

The drawn blocks' own rows (`signoff/pfd.limits.toml` detector_dead_zone,
`signoff/cp_sw.limits.toml` switch_dead_zone, each <= 30 ps at five corners on the extracted
block alone): **met**, 0 ps at all five corners on the extracted layout, in `signoff run
signoff/pfd.toml` and `signoff run signoff/cp_sw.toml` of the CI of d9ae082; both SIGNOFF PASS,
with zero DRC errors in the kit's deck and an LVS match (section 11).

The README's results table gives the same run's figures, rounded.

### 5.1 Other printed figures (CI of d9ae082)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|---|---|
| ring top band at VT 0.85 V, f_top_ghz (GHz) | 3.9155 | 3.0677 | 4.9119 | 3.3612 | 4.4112 | osc, schematic |
| band and VT for 2.960 GHz | 6, 0.605 V | 0, 0.589 V | 13, 0.659 V | 2, 0.586 V | 10, 0.620 V | osc, schematic |
| Kv max/min over the window's halves, kv_ratio | 1.413 | 1.892 | 1.050 | 4.702 | 1.506 | osc, schematic |
| ring swing P0 - N0, swing_min_v to swing_max_v (V pp) | 0.496 to 0.518 | 0.403 to 0.434 | 0.559 to 0.581 | 0.446 to 0.465 | 0.507 to 0.537 | osc, schematic |
| divider clock at the follower, ck_min_v to ck_max_v (V pp) | 0.391 to 0.408 | 0.321 to 0.344 | 0.435 to 0.452 | 0.356 to 0.370 | 0.394 to 0.415 | osc, schematic |
| drift -40 to 125 C at band 6 and VT 0.6 V, drift_pct (%) | -9.375 | -9.859 | -8.827 | -8.986 | -9.664 | osc, schematic |
| largest gate-to-channel voltage, vgc_max_v (V) | 1.250 | 1.174 | 1.320 | 1.185 | 1.304 | osc, schematic |
| Icp at TRIM 1000 and VT 0.6 V, icp_ua (uA); iup_ua / idn_ua | 128.9; 127.2 / 130.6 | 83.6; 81.9 / 85.3 | 195.8; 193.8 / 197.8 | 133.7; 133.2 / 134.1 | 122.5; 118.8 / 126.3 | detpump, schematic |
| at TRIM 1111: iup_top_ua / idn_top_ua (uA); worst drop over the window (%) | 173.9 / 178.1; 0.97 / 3.91 | 111.6 / 115.6; 2.92 / 4.87 | 265.3 / 270.5; 0.72 / 3.10 | 181.5 / 182.4; 2.01 / 2.63 | 162.6 / 171.7; 0.61 / 4.82 | detpump, schematic |
| bleed, bleed_pct (% of Icp) | 4.52 | 4.60 | 4.47 | 4.50 | 4.59 | detpump, schematic |
| gain each side of zero over Icp, gain_ratio_up / gain_ratio_dn | 1.022 / 1.029 | 1.032 / 1.037 | 1.003 / 1.013 | 1.048 / 1.014 | 0.998 / 1.045 | detpump, schematic |
| detector blind time, blind_ps (ps) | 40 | 130 | 30 | 110 | 30 | detpump, schematic |
| UP/DN overlap, overlap_ps (ps) | 144.9 | 198.0 | 105.9 | 195.0 | 109.6 | detpump, schematic |
| detector's zero-charge offset, lock_offset_ps (ps) | 506.1 | 532.6 | 494.0 | 475.7 | 546.4 | detpump, schematic |
| pump window, window_lo_v to window_hi_v (V) | 0.150 to 1.075 | 0.173 to 1.016 | 0.126 to 1.134 | 0.124 to 1.016 | 0.176 to 1.134 | detpump, schematic |
| VMID, vmid_v; the followers' VCM, vcm_v (V) | 0.600; 0.848 | 0.570; 0.814 | 0.630; 0.873 | 0.570; 0.856 | 0.630; 0.830 | detpump, schematic |
| pump start after power-up, pump_start_ns (ns) | 372.5 | 427.3 | 284.6 | 725.2 | 187.7 | detpump, schematic |
| Kv at the locked band, kv_mhz_v (MHz/V) (band) | 647 (6) | 665 (0) | 610 (13) | 537 (3) | 601 (10) | detpump, schematic |
| VT ripple, ripple_uv (uV) | 7895 | 4675 | 11820 | 9839 | 6195 | detpump, schematic |
| divider input at the top band, f_in_ghz (GHz); errors at the top band and at the 3.0 GHz drive (bench div's seven words a drive at fixed delays; at ff_hot, driven by its own ring at the top band, the divider miscounts some changes of ratio with the word 1.5 to 2.9 ns after DIV) | 3.9128; 0, 0 | 3.0645; 0, 0 | 4.9075; 0, 0 | 3.3597; 0, 0 | 4.4045; 0, 0 | div, schematic |
| divider swings, least over both drives: cell 1's clock ck_pp_v, cell 1's output o1_pp_v, cell 2's output o2_pp_v (V pp) | 0.398, 0.819, 1.214 | 0.340, 0.604, 0.977 | 0.424, 0.938, 1.370 | 0.361, 0.767, 1.124 | 0.405, 0.732, 1.218 | div, schematic |
| ratio word's measured write delay after DIV, delay_min_ns to delay_max_ns | 0.205 to 3.010 | 0.212 to 3.019 | 0.202 to 3.006 | 0.211 to 3.016 | 0.202 to 3.011 | div, schematic |
| spread nonlinearity, tri_nonlin_pct (%) | 2.696 | 2.202 | 3.454 | 2.367 | 2.183 | model, model |
| spread tracking error, track_err_ps (ps) | 18.02 | 18.24 | 17.32 | 19.48 | 18.87 | model, model |
| model fit, ring check error, fit_ring_err_pct (%) | 0.084 | 0.090 | 0.228 | 0.030 | 0.096 | model, schematic fit |
| RC calibration, fit_r1c1_cal_ns (ns); RCODE chosen | 270.0; 1000 | 265.3; 0011 | 258.8; 1111 | 268.4; 1000 | 273.4; 1000 | model, schematic fit |

The model rows of this table and of section 5 at ff_hot come from the withdrawn logic; the
hand run with the present logic is given above.

EMI reduction (emi_reduction_db) and the step's output phase (step_out_ps): **not measured**
(bench model does not print them yet).

Monitors: bench model at each corner (CI of d9ae082, the monitors' schematics) gives
vtmon's thresholds HI 0.830, CHI 0.750, CLO 0.450, LO 0.370 V at tt (0.788 to 0.872 V HI over
the corners, following VDD) and pmon's LATE at 1.50 and 1.53 ns at tt, 1.14 to 2.13 ns over the
corners; bench monitors (hand runs, schematic; README) gives rccal tripping at 1.017 to
1.020 x R1 C1 at code 1000 and vtmon's thresholds within 1 mV of their ladder.

### 5.2 The whole loop on transistors (bench loop, CI of d9ae082, schematic)

At tt, one run from the behavioural loop's settled state (every leaf on transistors: 500 MOS,
18 HBT; mash2 in d_cosim through Verilator, N = 29.6, spreading off; the ring held at its
operating point, 2.96164 GHz, until the reference train starts at 73.7 ns with a 100 ps step
beyond the detector's zero-charge offset, 506.3 ps): band 6, Icp 128.9 uA, Kv 633.8 MHz/V; the
ring settles at 2.96013 GHz, the divided frequency 42.3 ppm from 100 MHz, the mean edge error
523.3 ps with 25.6 ps of deviation, VT 0.633 V, 42.54 mW: locked = 1. The behavioural loop's
response to the same step differs from it by 150.1% rms (27.40 ps against the transistor
run's 18.25 ps; row model_tracking): the transistor loop settles about 17 to 37 ps above the
behavioural loop's offset, cause not found. The run took 2685 s of the bench's 2700 s limit
(main run 87,426 points, cpu_s 2519).

Away from tt (the two-run path): the settling run (detector, pump, filter and bias on
transistors, ring and divider behavioural) locked at all four corners (5.4 to 21.0 ppm); the
ten cycles on transistors then miss the charge agreement at ff_cold, ss_cold and ff_hot (see
row corner_lock), every judged sign right (8 of 8, 10 of 10, 10 of 10), and ss_hot ended in a
bench error after the transistor run of 30,805 points.

## 6. Open items (`signoff/pending` and the CI of d9ae082)

- cold_lock: missed at ff_hot in the CI of d9ae082 with the withdrawn pipelined logic; the
  present logic locks in 7.11 us there (hand run); a CI run of the present logic is due.
- phase_step: 24.07 to 114.24 ps against 20 ps at four corners (18.20 ps at ff_cold): the
  failing sign drives VT toward the rail where the ring has under ~150 MHz of range left from
  the lock (notes/model-phase-step.md).
- corner_lock: the two-run path's charge agreement is missed at ff_cold, ss_cold and ff_hot
  (98.6 to 106.6% against 20%), ff_cold's ring agreement too (8.94% against 0.5%), and ss_hot
  ends in a bench error (notes/loop-two-run.md, notes/loop-pump-history.md).
- model_tracking: 150.1% at tt; cause not found (notes/loop-step-run.md).
- the flow rows: the routed flow misses setup at the slow corner by 5.06 ns (hand run) and is
  outside CI (about 137 CPU minutes, notes/flow-cpu.md); the kit's DRC deck on the routed GDS
  did not finish.
- dead_zone, dead_zone_mismatch: judged on the schematic; the configuration does not yet
  simulate the drawn cells (section 11); on them, in hand runs, one of ten mismatch samples
  ended in a bench error (start-up charge).
- ref_spur (stretch): -28.86 to -36.17 dBc, met at ss_hot only.
- bench loop's tt run: 2685 s of its 2700 s limit.
- the monitors (rccal, vtmon, pmon) are drawn and measured but not in the whole level; the
  IP's whole top is not built.
- the divider at the crossings (`make crossings` on signoff/crossings.toml, runs recorded in
  notes/crossings.md, schematic): it miscounts at ss_bcs_cold, ss_bcs_hot and ff_hot_lowv
  (where the top band stalls).
- Targets of the plan that are not rows of the specification and are missed: the fine-tuning
  gain's flatness (kv_ratio 1.05 to 4.70 against the plan's 1.3), and the ring's drift over
  temperature at fixed band and VT (-8.8 to -9.9% from -40 to 125 C against the plan's
  ~1.5%), which the loop and the sequencer's drift handling must absorb while locked; the
  model's drift runs are not run.

## 7. Power at tt

| block | figure | run, source |
|---|---|---|
| whole IP, both supplies, locked at 2.960 GHz, output buffer loaded | **42.54 mW** (loop.power_mw, averaged over the judged cycles at the run's end) | CI of d9ae082, bench loop (tt run), schematic |
| whole IP, the same run's mean over 90 to 125 ns (after the step, the loop acquiring) | VDD 7.602 mA = 9.12 mW, VCC 22.209 mA = 33.31 mW; 42.44 mW in all (not a printed figure of the bench: read from its waveform file by `tools/plots.py supply`) | CI of d9ae082, bench loop (deck loop), schematic |
| ring level: 4 vco_cell and 4 ef, VCC | 18.614 mA (osc.ring_ma, mean over the 37 band and VT points); x 1.5 V = 27.9 mW | CI of d9ae082, bench osc, schematic |
| divider (p_latch, CML cells, converter, TSPC cells), VDD | 7.845 mW (div.div_mw, 3.0 GHz drive) | CI of d9ae082, bench div, schematic |
| output buffer | not measured (design value in its source: 4 mA tail, 6 mW) | - |
| detector, pump, filter | not measured (no bench prints their supply current) | - |
| bias | not measured | - |
| monitors (rccal, vtmon, pmon) | not measured (not in the whole level) | - |
| logic | **not estimated**: no power analysis of the logic's synthesised or routed netlist has been run | - |

The same two block figures at the other corners (CI of d9ae082, schematic): ring_ma 14.747
(ss_hot), 22.950 (ff_cold), 15.259 (ss_cold), 21.355 mA (ff_hot); div_mw 5.498 (ss_hot),
10.586 (ff_cold), 6.071 (ss_cold), 9.361 mW (ff_hot).

By difference (arithmetic on the figures above, not a measurement): of the loop's VCC
current, 22.2 mA, the ring level takes about 18.6 mA (bench osc's mean over its band and VT
points, not at the locked point), leaving about 3.6 mA for the output buffer and
the bias's VCC side; of its VDD power, 9.1 mW, the divider takes 7.8 mW, leaving about 1.3 mW
for the detector, pump, bias and filter. The plan's budget ("sculptspread: architecture",
section 5) is 42 mW; the limit is 180 mW. The logic's power is not in any of these figures.

## 8. Area

Drawn blocks (signoff's own figures, extracted layouts of the CI of d9ae082): `pfd` 1271.3 um2
(111.42 x 11.41 um), `cp_sw` 165.79 um2 (11.24 x 14.75 um).

Estimate of the analog part (`make datasheet-plots`, i.e. `python3 tools/plots.py area`, on
the netlists of the CI of d9ae082): every device's footprint is the bounding box of the kit's
KLayout PCell drawn with its netlisted parameters (w, l, ng, Nx, bends), times its multiplier
m, times its instances in the levels (`spice/*.spice`; the three monitors once each). The
overhead factors are an **assumption of this estimate, not measured**: x 1.2 on cap_cmim
(plates in arrays at the kit's spacing) and x 2.5 on every other device (wells, guard rings,
spacing, routing).

| leaf | instances | devices | footprints of one (um2) | of which cap_cmim (um2) | all instances (um2) | estimate (um2) |
|---|---|---|---|---|---|---|
| bias | 1 | 42 | 2417 | 1834 | 2417 | 3659 |
| cml2cmos | 1 | 11 | 50 | 0 | 50 | 125 |
| cp_core | 1 | 91 | 5498 | 1871 | 5498 | 11313 |
| cp_sw | 1 | 8 | 77 | 0 | 77 | 193 |
| div23_cml | 3 | 43 | 345 | 18 | 1034 | 2516 |
| div23_tspc | 2 | 36 | 86 | 0 | 172 | 430 |
| ef | 4 | 8 | 1069 | 899 | 4277 | 6019 |
| lpf | 1 | 14 | 38315 | 34368 | 38315 | 51110 |
| outbuf | 1 | 5 | 255 | 0 | 255 | 637 |
| p_latch | 1 | 48 | 92 | 0 | 92 | 231 |
| pfd | 1 | 78 | 333 | 77 | 333 | 732 |
| pmon | 1 | 42 | 260 | 95 | 260 | 525 |
| rccal | 1 | 34 | 16480 | 12467 | 16480 | 24992 |
| vco_cell | 4 | 44 | 2192 | 1637 | 8766 | 13403 |
| vtmon | 1 | 111 | 3682 | 2949 | 3682 | 5371 |
| **analog total** | | | | | **81708** | **121255 (0.121 mm2)** |

Against the two drawn blocks the estimate is low for the detector (732 um2 estimated, 1271.3
drawn, 1.7 x) and near for the switches (193 estimated, 165.79 drawn). The filter (mostly its
C1 bank) and rccal's replica of it are 63% of the analog estimate.

The logic is an **estimate from synthesis**, not a layout: the flow run of 2026-12-21
09:58 UTC (hand run, notes/flow-cpu.md) synthesised the cut of `rtl/` before the withdrawn
pipelined one (the present logic returns to it) to 13,324 of the kit's standard cells, 172,900 um2 of cell area, 916 flops; at the
flow's core utilisation of 45% (`flow/config.mk`) that is a core of about 0.38 mm2. That
run's routed layout's area was not read. The plan's 0.12 mm2 for the IP ("sculptspread:
architecture", section 5) is reached by the analog estimate alone; with the logic the estimate
is about 0.51 mm2.

## 9. Random jitter and phase noise (estimates)

Random jitter is an **estimate**: `model/budget.py` takes .noise of the pump, filter and bias
and the ring's impulse sensitivity from charge kicks on the transistor cells at the corner,
the divider and detector as a first-order kT/C estimate from stated constants (not
simulated), and the quantization noise of the RTL's own MASH sequence with spreading on,
through the linear loop fitted in the same run, integrated 10 kHz to 50 MHz.

| source (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| MASH-2 quantization | 9.700 | 7.879 | 11.839 | 7.482 | 7.347 |
| bias (IT_RING through the ring's tail) | 2.545 | 3.706 | 1.538 | 2.707 | 3.819 |
| ring | 1.673 | 2.364 | 1.277 | 1.939 | 2.006 |
| pump and bleed | 0.927 | 1.246 | 0.692 | 0.940 | 0.864 |
| filter | 0.387 | 0.581 | 0.253 | 0.282 | 0.385 |
| divider and detector (kT/C estimate) | 0.062 | 0.073 | 0.054 | 0.050 | 0.065 |
| **total (root sum square), rj_ps** | **10.216** | **9.127** | **12.029** | **8.248** | **8.572** |

CI of d9ae082 (withdrawn logic), bench model, model fitted to the schematic, loop at
2.960 GHz. At ff_hot the hand run with the present logic gives rj_ps 8.839 (MASH-2 7.709,
bias 3.726, ring 1.972, pump 0.877, filter 0.395, divider and detector 0.066). The plan
("sculptspread: architecture", section 5) budgets 10.5 ps for the quantization at a 4.8 MHz
bandwidth and 11.4 ps in all; the fitted loops' largest bandwidths over the three carriers
are 4.66 to 4.80 MHz (bw_high, section 5).

![random jitter by source and phase noise at tt](jitter_by_source.png)

(`make datasheet-plots`: tools/plots.py jitter, from the CI of d9ae082's bench model folders
(command.log of each corner and model/tt/budget/); model; the withdrawn logic.)

An earlier phase-noise plot, `doc/phase_noise.png` (model/budget.py at tt with the plan's loop
values, not fitted; a hand run of 2026-12-21, 8.67 ps rms), is kept with the README.

## 10. Plots

### Tuning curves

Every band's frequency at the ends of the VT window (0.35 and 0.85 V; bands 0, 5, 6, 10
and 15 also at 0.6 V) at ss_hot (the slowest corner), tt and ff_cold (the fastest), bench osc in the CI of
d9ae082, schematic; grey: 2.801 to 2.990 GHz. The curves join the measured points with
straight lines; the bench measures no points between them.

![tuning curves](tuning_curves.png)

(`make datasheet-plots`: tools/plots.py tuning, from the band lines of bench osc's command.log.)

### Lock transient

The whole loop on transistors at tt after a 100 ps reference step (bench loop's tt run,
section 5.2: every leaf on transistors, mash2 in d_cosim through Verilator, N = 29.6,
spreading off, started from the behavioural loop's settled state with the ring held until the
train starts at 74 ns), CI of d9ae082, schematic; the edge error per reference edge carries
the modulator's fractional-N sequence, and lock is judged on its running mean:

![lock transient](lock_transient.png)

### Spread profile

The 32-cycle mean output frequency against time over bench model's 2.960 GHz cold start
(reset, RC calibration, band search, acquisition, lock, then the triangle), CI of d9ae082 at
tt (withdrawn logic), model fitted to the schematic; spread_pct 0.5069%, tri_nonlin_pct
2.696%:

![spread profile](spread_profile.png)

(`make datasheet-plots`: tools/plots.py spread, from bench model's cold_2960.dat.)

## 11. Layout

The detector and the pump switches are drawn by KLayout Python scripts (`layout/pfd.py`,
`layout/cp_sw.py`; `make layout`), each checked in its own configuration (`signoff/pfd.toml`,
`signoff/cp_sw.toml`). In the CI of d9ae082 both end SIGNOFF PASS: zero DRC errors in the
kit's deck, an LVS match, and their own dead-zone rows 0 ps at the five corners on the
extracted layout; pfd's planted layout fault (pfd_layout_open) is caught by the LVS.

- detector (`pfd`): 111.42 x 11.41 um, 1271.3 um2 (signoff's pfd.area_um2)

  ![detector layout](pfd_layout.png)

- pump switches (`cp_sw`): 11.24 x 14.75 um, 165.79 um2 (signoff's cp_sw.area_um2)

  ![pump switches layout](cp_sw_layout.png)

The whole IP's configuration (`signoff/sculptspread.toml`) still simulates both blocks'
schematics, so every figure in sections 5 to 10 is from the schematic or the model. With both
layouts given to it (hand runs, notes/level-extracted.md, extracted): bench detpump's dead
zone is 0 ps at four corners and 5 ps at ss_cold, the detector's outputs overlap 7 to 12 ps
longer and its blind time grows by 30 ps at ss_hot and ss_cold; bench model's figures at tt
move by under 0.2%; of the ten tt mismatch samples, nine give 0 ps and sample 5 ends in a
bench error (start-up charge). The remaining analog blocks are not drawn.

## 12. How this datasheet's plots and tables are made

    make datasheet-plots SPEC=<run>/build/signoff/sculptspread/spec NETLIST=<run>/build/netlist \
        LABEL="<the run that made it>"

makes `doc/tuning_curves.png`, `doc/spread_profile.png` and `doc/jitter_by_source.png` from a
signoff run's folders and prints the tt loop run's supply currents (section 7) and the area
table (section 8); nothing is simulated. The plots and tables here were made from the CI of
d9ae082's folders with LABEL="CI of d9ae082". `doc/lock_transient.png` is made by
`tools/plots.py lock` from the same run's bench loop folder at tt. The readers and the area
arithmetic are tested in `tests/test_datasheet.py`.
