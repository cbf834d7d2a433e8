# sculptspread: datasheet

Spread-spectrum clock generator IP for the transmit PHY of a 3 Gb/s serial link, IHP SG13G2.
First transistor cut: every analog block is a schematic; nothing is drawn or extracted yet.

**How to read the figures.** Every figure names the run that made it and its source:
*schematic* (transistor-level simulation of the xschem netlists), *model* (the behavioural
loop fitted, in the same run, to the transistor blocks at the corner) or *extracted* (none
yet). Runs:

- **CI of 7b2ba50**: `signoff run signoff/sculptspread.toml` in CI on a clean clone of
  commit 7b2ba50, 2026-12-21 (started 06:03 UTC; the figures are each bench's printed lines
  in its `command.log`). Its figures are of the cells of 7b2ba50; a leaf changed since then
  is not in them.
- **CI of bc3b6da**, **CI of 42489fb**: earlier CI runs of the same kind on those commits'
  cells (a different, earlier cut of some leaves).
- **hand runs**: a bench run alone at each corner on the cells of the 2026-12-21 cut, as
  the README's results table lists them.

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
   0.70 to 1.37 x in bench model's fit at tt, CI of 7b2ba50) and a
   sinking bleed of about 4.5% of Icp; PRESET holds VT at VMID.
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
The TRIM table's reset values are generated by `rtl/trim_table.py` from bench model's fits
of an earlier ring (section 6: the bandwidth rows it leaves open).

## 4. Modes and sequence (`rtl/seq.sv`, REF = 10 ns)

| code | state | what happens | time |
|---|---|---|---|
| 0 | OFF | EN low; analog off | - |
| 1 | BIAS | analog enabled, PRESET on (VT at VMID), modulator held (divide by 16) | 40 cycles, 0.4 us |
| 2 | RC_CAL | rccal on for 8 cycles, then START; the trip is timed to +-1/4 cycle and RCODE = round((25 T_nom / T - 9) / 2), T_nom 27.50 cycles; time-out 160 cycles (RC_ERR, RCODE kept) | about 0.6 us |
| 3 | SEARCH | successive approximation over B from bit 3, each trial 16 cycles to settle and 64 cycles of DIV counting (about 70 with the handshakes), target N (1 - d/2) with SSC_EN; the nearer of the last kept and last refused bands, and a 2-bit in-band position for the trim table | 5 trials, about 0.9 us each |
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

Cold lock, band search included, at the three carriers (bench model, CI of 7b2ba50, model):
7.10 us at tt, 7.10 to 8.60 us over the five corners (row cold_lock, section 5).

## 5. Figures against the specification

Every row of `signoff/sculptspread.limits.toml` (the specification's rows, locked), at the five
corners unless the row names fewer. Values from the CI of 7b2ba50 unless the column says
otherwise. Bold: the worst corner. A row not met, or with no value, is marked so.

| row | figure, limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | status | run, source |
|---|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz <= 2.80 GHz | 2.1219 | 1.6977 | **2.6457** | 1.8379 | 2.4735 | met | CI of 7b2ba50, bench osc, schematic |
| range_high | osc.f_high_ghz >= 3.00 GHz | 3.9148 | **3.0674** | 4.9114 | 3.3605 | 4.4107 | met | CI of 7b2ba50, bench osc, schematic |
| band_overlap | osc.overlap_min >= 0.334 band | 0.592 | 0.517 | 0.655 | **0.418** | 0.615 | met | CI of 7b2ba50, bench osc, schematic |
| dead_zone | detpump.dead_zone_ps <= 30 ps | 0 | 0 | 0 | 0 | 0 | **pending: not measured as the row asks** (on the extracted detector and switches, not drawn yet); 0 ps on the schematic | CI of 7b2ba50, bench detpump, schematic |
| dead_zone_mismatch | detpump.dead_zone_ps <= 30 ps, 10 samples at tt | 0 in samples 1, 3 to 10; sample 2: bench error (dead zone undecided: charge noise 12.5 fC) | | | | | **not met** (a sample with no value), and not on the extracted cells | CI of 7b2ba50, bench detpump, schematic |
| bw_low | model.bw_min_mhz >= 3.0 MHz | 5.403 | 4.997 | 5.311 | **4.295** | 5.229 | met | CI of 7b2ba50, bench model, model |
| bw_high | model.bw_max_mhz <= 5.0 MHz | **5.674** | 5.181 | 5.364 | 5.259 | 5.424 | **not met** at all five | CI of 7b2ba50, bench model, model |
| peaking | model.peaking_db <= 2.0 dB | 1.313 | **2.002** | 1.140 | 1.486 | 1.330 | **not met** at ss_hot | CI of 7b2ba50, bench model, model |
| cold_lock | model.lock_us <= 15 us | 7.100 | 8.150 | 8.490 | **8.600** | 7.120 | met | CI of 7b2ba50, bench model, model |
| phase_step | model.step_err_ps <= 20 ps | 26.78 | 21.84 | 18.27 | **116.85** | 53.42 | **not met** at tt, ss_hot, ss_cold, ff_hot | CI of 7b2ba50, bench model, model |
| spread_depth | model.spread_pct 0.45 to 0.55% | 0.5082 | 0.5063 | **0.5253** | 0.5088 | 0.5090 | met | CI of 7b2ba50, bench model, model |
| random_jitter | model.rj_ps <= 15 ps rms | 11.704 | 9.954 | **13.239** | 9.130 | 11.327 | met (an estimate) | CI of 7b2ba50, bench model with model/budget.py, model |
| power | loop.power_mw <= 180 mW, tt | 36.6 (cells of bc3b6da) | | | | | **not measured on the cells of 7b2ba50** (bench loop at tt ran over its 75-minute limit in the CI of 7b2ba50); 36.6 mW met on bc3b6da's cells; 42.5 mW on 7b2ba50's cells in bench loop's pre-run, not locked (section 7) | CI of bc3b6da, bench loop, schematic |
| transistor_lock | loop.locked >= 1, tt | 1 (cells of bc3b6da) | | | | | **not measured on the cells of 7b2ba50** (the same time-out); locked on bc3b6da's cells | CI of bc3b6da, bench loop, schematic |
| corner_lock | loop.locked >= 1 | no value (time-out, as above) | 0 (net charge per cycle 83.6% rms off the behavioural loop, limit 20%; one cycle of the wrong sign) | 0 (90.0% off) | bench error (band 3 picked, which does not reach 2.96 GHz over VT 0.25 to 0.95 V) | bench error (no divided edge after 105 ns: the divider stalls) | **not met** | CI of 7b2ba50, bench loop's two-run path away from tt, schematic |
| model_tracking | loop.track_err_pct <= 20%, tt | no value | | | | | **not measured** (not built: bench loop does not run the model from the transistor run's state) | - |
| divider | div.errors <= 0 | 0 | 0 | 0 | 0 | bench error (the 3.0 GHz drive stalls after power-on) | **not met** at ff_hot | CI of 7b2ba50, bench div, schematic |
| rtl | rtl.failures <= 0 | 0 of 164 checks | | | | | met | CI of 7b2ba50, bench rtl (Verilator, Icarus, Yosys, d_cosim) |
| flow_setup | flow.setup_slack_ns >= 0 | no value | | | | | **not measured** (the logic's OpenROAD flow is not built) | - |
| flow_hold | flow.hold_slack_ns >= 0 | no value | | | | | **not measured** (as flow_setup) | - |
| flow_drc | flow.drc_errors <= 0 | no value | | | | | **not measured** (as flow_setup) | - |
| rj_stretch (stretch) | model.rj_ps <= 13 ps rms | 11.704 | 9.954 | **13.239** | 9.130 | 11.327 | missed at ff_cold | as random_jitter |
| ref_spur (stretch) | detpump.spur_dbc <= -35 dBc | -33.86 | -39.49 | **-29.34** | -35.15 | -34.59 | missed at tt, ff_cold, ff_hot | CI of 7b2ba50, bench detpump (ring's gain from the same run), schematic |

The two drawn blocks' own rows (`signoff/pfd.limits.toml` detector_dead_zone,
`signoff/cp_sw.limits.toml` switch_dead_zone, each <= 30 ps at five corners on the extracted
block alone): **not measured**; the blocks are not drawn yet and their configurations are not
built.

The README's results table lists hand runs of the same cut; they agree with the CI of 7b2ba50
except at ff_hot, where the hand run gave bw_max_mhz 5.444 and step_err_ps 52.0 (CI: 5.424
and 53.42).

### 5.1 Other printed figures (CI of 7b2ba50)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|---|---|
| ring top band at VT 0.85 V, f_top_ghz (GHz) | 3.915 | 3.067 | 4.911 | 3.361 | 4.411 | osc, schematic |
| Kv max/min over the window's halves, kv_ratio | 1.397 | 1.864 | 1.056 | 4.431 | 1.514 | osc, schematic |
| ring swing P0 - N0, swing_min_v to swing_max_v (V pp) | 0.498 to 0.518 | 0.405 to 0.434 | 0.565 to 0.582 | 0.449 to 0.465 | 0.510 to 0.537 | osc, schematic |
| divider clock at the follower, ck_min_v to ck_max_v (V pp) | 0.393 to 0.408 | 0.323 to 0.344 | 0.439 to 0.452 | 0.358 to 0.370 | 0.396 to 0.415 | osc, schematic |
| drift -40 to 125 C at fixed band and VT, drift_pct (%) | -9.37 | -9.91 | -8.77 | -9.02 | -9.62 | osc, schematic |
| largest gate-to-channel voltage, vgc_max_v (V) | 1.250 | 1.174 | 1.320 | 1.185 | 1.304 | osc, schematic |
| Icp at TRIM 1000 and VT 0.6 V, icp_ua (uA) | 128.9 | 83.6 | 195.8 | 133.7 | 122.6 | detpump, schematic |
| bleed, bleed_pct (% of Icp) | 4.52 | 4.60 | 4.47 | 4.49 | 4.59 | detpump, schematic |
| gain each side of zero over Icp, gain_ratio_up / gain_ratio_dn | 1.020 / 1.030 | 1.024 / 1.037 | 1.002 / 1.009 | 1.046 / 1.013 | 0.994 / 1.040 | detpump, schematic |
| detector blind time, blind_ps (ps) | 40 | 130 | 30 | 110 | 30 | detpump, schematic |
| UP/DN overlap, overlap_ps (ps) | 145.1 | 198.3 | 106.1 | 196.0 | 109.9 | detpump, schematic |
| pump window, window_lo_v to window_hi_v (V) | 0.150 to 1.075 | 0.173 to 1.016 | 0.126 to 1.134 | 0.124 to 1.016 | 0.176 to 1.134 | detpump, schematic |
| VMID, vmid_v (V) | 0.600 | 0.570 | 0.630 | 0.570 | 0.630 | detpump, schematic |
| Kv at the locked band, kv_mhz_v (MHz/V) | 648 | 666 | 615 | 538 | 602 | detpump, schematic |
| divider input at the top band, f_in_ghz (GHz), errors | 3.913, 0 | 3.065, 0 | 4.907, 0 | 3.360, 0 | bench error | div, schematic |
| spread nonlinearity, tri_nonlin_pct (%) | 3.397 | 2.489 | 3.532 | 3.150 | 3.074 | model, model |
| spread tracking error, track_err_ps (ps) | 17.54 | 16.34 | 16.03 | 17.61 | 16.54 | model, model |
| model fit, ring check error, fit_ring_err_pct (%) | 0.324 | 0.262 | 0.447 | 0.130 | 0.229 | model, schematic fit |
| RC calibration, fit_r1c1_cal_ns (ns) | 270.0 | 265.3 | 258.8 | 268.4 | 273.4 | model, schematic fit |

EMI reduction (emi_reduction_db) and the step's output phase (step_out_ps): **not measured**
(bench model does not print them yet).

Monitors (bench monitors, hand runs of the 2026-12-21 cut, schematic; README): rccal trips at
1.017 to 1.020 x R1 C1 at code 1000; vtmon's thresholds within 1 mV of their ladder; pmon's
LATE at 1.15 to 2.14 ns (1.5 ns at tt).

## 6. Open items (`signoff/pending` and the CI of 7b2ba50)

- bw_high (all corners) and peaking (ss_hot): the TRIM table was computed from fits of an
  earlier ring whose gain has since risen; it is to be regenerated.
- phase_step: 21.8 to 116.8 ps against 20 ps at four corners (18.3 ps at ff_cold); not analysed since the ring, the detector and
  the trim table changed.
- corner_lock: the two-run path's charge agreement is missed at ss_hot and ff_cold; ss_cold
  picks a band that does not reach 2.96 GHz; ff_hot's divider stalls.
- divider: at ff_hot the 3.0 GHz drive stalls after power-on (cell 1 holds a weak state
  beside its VREF).
- power, transistor_lock: bench loop at tt exceeds CI's time limit on the cells of 7b2ba50.
- dead_zone_mismatch: in the CI of 7b2ba50, sample 2's dead zone was undecided (its charge
  noise, 12.5 fC, allows no grid that resolves 100 ps), so the row has no value there.
- model_tracking, the flow rows, the layout of pfd and cp_sw, the monitors in the top
  level: not built.
- Targets of the plan that are not rows of the specification and are missed: the fine-tuning
  gain's flatness (kv_ratio 1.06 to 4.43 against the plan's 1.3), and the ring's drift over
  temperature at fixed band and VT (-8.8 to -9.9% from -40 to 125 C against the plan's
  ~1.5%), which the loop and the sequencer's drift handling must absorb while locked; the
  model's drift runs are not run.

## 7. Power at tt

| block | figure | run, source |
|---|---|---|
| whole IP, both supplies, locked at 2.960 GHz, output buffer loaded | **36.6 mW** (loop.power_mw) | CI of bc3b6da, bench loop, schematic (that commit's cells; no figure on the cells of 7b2ba50) |
| whole IP, not locked: bench loop's pre-run at tt (every leaf on transistors, output buffer loaded, VT and the pump's gate held, the divider and modulator running, no reference edges after the first), mean over 90 to 125 ns | VDD 7.654 mA = 9.18 mW, VCC 22.207 mA = 33.31 mW; **42.5 mW** in all (not a printed figure of the bench: read from its waveform file by `tools/plots.py supply`) | CI of 7b2ba50, bench loop (deck pre_b), schematic |
| ring level: 4 vco_cell and 4 ef, VCC | 18.661 mA (osc.ring_ma, mean over the 37 band and VT points); x 1.5 V = 28.0 mW | CI of 7b2ba50, bench osc, schematic |
| divider (p_latch, CML cells, converter, TSPC cells), VDD | 8.053 mW (div.div_mw, 3.0 GHz drive) | CI of 7b2ba50, bench div, schematic |
| output buffer | not measured (design value in its source: 4 mA tail, 6 mW) | - |
| detector, pump, filter | not measured (no bench prints their supply current) | - |
| bias | not measured | - |
| monitors (rccal, vtmon, pmon) | not measured | - |
| logic | not measured (no gate-level netlist on the kit's cells yet) | - |

The same two block figures at the other corners (CI of 7b2ba50, schematic): ring_ma 14.775
(ss_hot), 23.055 (ff_cold), 15.305 (ss_cold), 21.408 mA (ff_hot); div_mw 5.649 (ss_hot),
10.842 (ff_cold), 6.067 mW (ss_cold), no figure at ff_hot (bench error).

The ring's and the divider's figures of 7b2ba50 add up to 36.0 mW, which would leave about
0.6 mW of bc3b6da's 36.6 mW for the buffer, bias, pump and detector; the two commits' cells
differ. On the cells of 7b2ba50 the pre-run's 42.5 mW is the nearer figure (its VCC current,
22.2 mA, is the ring level's 18.7 mA plus about the output buffer's 4 mA), but it is not the
power row's figure: that row asks for the loop in lock, and bench loop's main run did not
finish within its 75-minute limit in that CI. The plan's budget ("sculptspread: architecture", section 5) is 42 mW; the limit is
180 mW.

## 8. Area

Drawn blocks: none in the CI of 7b2ba50's configuration, so signoff reports no drawn area.

Estimate of the analog part (`make datasheet-plots`, i.e. `python3 tools/plots.py area`, on
the netlists of the CI of 7b2ba50): every device's footprint is the bounding box of the kit's
KLayout PCell drawn with its netlisted parameters (w, l, ng, Nx, bends), times its multiplier
m, times its instances in the levels (`spice/*.spice`; the three monitors once each). The
overhead factors are an **assumption of this estimate, not measured**: x 1.2 on cap_cmim
(plates in arrays at the kit's spacing) and x 2.5 on every other device (wells, guard rings,
spacing, routing).

| leaf | instances | devices | footprints of one (um2) | of which cap_cmim (um2) | all instances (um2) | estimate (um2) |
|---|---|---|---|---|---|---|
| bias | 1 | 41 | 2416 | 1834 | 2416 | 3655 |
| cml2cmos | 1 | 13 | 55 | 0 | 55 | 138 |
| cp_core | 1 | 91 | 5498 | 1871 | 5498 | 11313 |
| cp_sw | 1 | 4 | 59 | 0 | 59 | 146 |
| div23_cml | 3 | 45 | 335 | 0 | 1006 | 2516 |
| div23_tspc | 2 | 48 | 101 | 0 | 202 | 505 |
| ef | 4 | 8 | 1069 | 899 | 4277 | 6019 |
| lpf | 1 | 14 | 39023 | 35075 | 39023 | 51959 |
| outbuf | 1 | 5 | 255 | 0 | 255 | 637 |
| p_latch | 1 | 68 | 87 | 0 | 87 | 218 |
| pfd | 1 | 78 | 333 | 77 | 333 | 732 |
| pmon | 1 | 42 | 260 | 95 | 260 | 525 |
| rccal | 1 | 34 | 16480 | 12467 | 16480 | 24992 |
| vco_cell | 4 | 44 | 2192 | 1637 | 8766 | 13403 |
| vtmon | 1 | 111 | 3682 | 2949 | 3682 | 5371 |
| **analog total** | | | | | **82398** | **122129 (0.122 mm2)** |

The logic is not in this estimate: it has no gate-level netlist on the kit's cells yet. Its
flops alone, 916 in a Yosys synthesis of the hand run of bench rtl (`rtl/README.md`), would
take 0.048 mm2 as the kit's sg13g2_dfrbp_1 (13.92 x 3.78 um in the kit's LEF), before any
logic, placement or routing. The filter (mostly its C1 bank) and rccal's replica of it are 63% of
the analog estimate. The plan's 0.12 mm2 for the IP ("sculptspread: architecture", section 5)
is already reached by the analog estimate alone.

## 9. Random jitter and phase noise (estimates)

Random jitter is an **estimate**: `model/budget.py` takes .noise of the pump, filter and bias
and the ring's impulse sensitivity from charge kicks on the transistor cells at the corner,
the divider and detector as a first-order kT/C estimate from stated constants (not
simulated), and the quantization noise of the RTL's own MASH sequence with spreading on,
through the linear loop fitted in the same run, integrated 10 kHz to 50 MHz.

| source (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| MASH-2 quantization | 11.310 | 8.900 | 13.080 | 8.545 | 10.714 |
| bias (IT_RING through the ring's tail) | 2.311 | 3.513 | 1.435 | 2.410 | 3.063 |
| ring | 1.646 | 2.354 | 1.262 | 1.855 | 1.778 |
| pump and bleed | 0.955 | 1.310 | 0.690 | 1.011 | 0.924 |
| filter | 0.324 | 0.516 | 0.212 | 0.261 | 0.332 |
| divider and detector (kT/C estimate) | 0.069 | 0.082 | 0.057 | 0.056 | 0.075 |
| **total (root sum square), rj_ps** | **11.704** | **9.954** | **13.239** | **9.130** | **11.327** |

CI of 7b2ba50, bench model, model fitted to the schematic, loop at 2.960 GHz. The plan
("sculptspread: architecture", section 5) budgets 10.5 ps for the quantization at a 4.8 MHz
bandwidth and 11.4 ps in all; the fitted loops' largest bandwidths over the three carriers
are 5.18 to 5.67 MHz (bw_high, section 5).

![random jitter by source and phase noise at tt](jitter_by_source.png)

(`make datasheet-plots`: tools/plots.py jitter, from the CI of 7b2ba50's bench model folders
(command.log of each corner and model/tt/budget/budget_psd.txt); model.)

An earlier phase-noise plot, `doc/phase_noise.png` (model/budget.py at tt with the plan's loop
values, not fitted; a hand run of 2026-12-21, 8.67 ps rms), is kept with the README.

## 10. Plots

### Tuning curves

Every band's frequency at the ends of the VT window (0.35 and 0.85 V; bands 0, 5, 6, 10 and
15 also at 0.6 V) at ss_hot (the slowest corner), tt and ff_cold (the fastest), bench osc in
the CI of 7b2ba50, schematic; grey: 2.801 to 2.990 GHz. The curves join the measured points
with straight lines; the bench measures no points between them.

![tuning curves](tuning_curves.png)

(`make datasheet-plots`: tools/plots.py tuning, from the band lines of bench osc's command.log.)

### Lock transient

The whole loop on transistors at tt (every leaf on transistors, mash2 in d_cosim through
Verilator, N = 29.6, spreading off), bench loop in the CI of 42489fb, schematic (that
commit's cells):

![lock transient](lock_transient.png)

### Spread profile

The 32-cycle mean output frequency against time over bench model's 2.960 GHz cold start
(reset, RC calibration, band search, acquisition, lock, then the triangle), CI of 7b2ba50 at
tt, model fitted to the schematic; spread_pct 0.5082%, tri_nonlin_pct 3.397%:

![spread profile](spread_profile.png)

(`make datasheet-plots`: tools/plots.py spread, from bench model's cold_2960.dat.)

## 11. Layout

**Placeholder.** The detector and the pump switches are to be drawn by KLayout Python
scripts, checked with the kit's DRC deck and netgen, and extracted; their plots go here when
they exist:

- detector (`pfd`): `doc/pfd_layout.png`

  ![detector layout (placeholder: not drawn yet)](pfd_layout.png)

- pump switches (`cp_sw`): `doc/cp_sw_layout.png`

  ![pump switches layout (placeholder: not drawn yet)](cp_sw_layout.png)

Neither is drawn in the CI of 7b2ba50; no figure in this datasheet comes from an extracted
layout.

## 12. How this datasheet's plots and tables are made

    make datasheet-plots SPEC=<run>/build/signoff/sculptspread/spec NETLIST=<run>/build/netlist \
        LABEL="<the run that made it>"

makes `doc/tuning_curves.png`, `doc/spread_profile.png` and `doc/jitter_by_source.png` from a
signoff run's folders and prints the pre-run's supply currents (section 7) and the area table
(section 8); nothing is simulated. The plots
and tables here were made from the CI of 7b2ba50's folders with
LABEL="CI of 7b2ba50 (signoff run on a clean clone, 2026-12-21)". The readers and the area
arithmetic are tested in `tests/test_datasheet.py`.
