Design review table
===================

Every finding of the design reviews of sculptspread, each with its failing case, its
severity, its fix (or the reason for none), the test or run that covers it and its result
now. The reviews are: the review of the plan (R1 to R11), the review of the first transistor
cut (T1 to T8), the review of the revised plan (V1 to V5), the second review's four cases
(review2-1 to review2-4, stated in full below the table) and the review of the third landing
(W1 to W8). A finding whose fix or test is not
done is also a row of ``signoff/pending`` under its own key. Severity: *high*, a row of the
specification fails or the loop loses lock at some corner; *medium*, a row's margin or a
bench's power to fail is lost; *low*, cost or clarity.

"Schematic" figures are transistor-level simulations of the xschem netlists (no layout);
"model" figures come from the behavioural loop (bench ``model``); "CI of C" is ``signoff run``
in ``.ci/run`` on a clean clone of commit C; "hand run" is the bench alone at that corner.

.. list-table::
   :header-rows: 1
   :widths: 8 24 6 22 20 20

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - result now

   * - R1
     - the filter's R1 C1 moves 0.61x to 1.64x over corners; a pump-current trim cannot hold peaking and settling
     - high
     - R1, R3, R_rep fixed rsil; C1 a 4-bit bottom-plate-switched bank set by RC calibration (rccal replica timed against REF, rc_cal); Icp = k VMID / R_rep
     - bench lpf (best code at the corner); rccal and rc_cal; the model's bw, peaking and step rows at five corners
     - C1 bank built; rccal drawn (trip 1.017 to 1.020 x R1 C1 at code 1000, five corners, hand runs); rc_cal built (bench rtl); the TRIM table regenerated from the present ring's fits with the ring's tuning-port load in the filter: bw 3.21 to 4.80 MHz and peaking at most 1.66 dB at five corners (bench model, hand runs, 2026-12-21): bw_low, bw_high and peaking met; rccal not yet in the whole level (pending R1, monitors)
   * - R2
     - a Kvco spread of 200 to 450 MHz/V breaks overlap, coverage and bandwidth
     - high
     - three offset varactor segments, 16 bands at a 3.4% step, trim by band and in-band position
     - bench osc: kv_ratio and overlap_min at five corners; the model's bw rows
     - open: overlap_min 0.420 to 0.655 (met); kv_ratio 1.05 to 4.70 over the window's halves (bench osc, hand runs, 2026-12-21, schematic); bw at the band edges' carriers 3.705 to 4.754 MHz with the search's split (CI of d863766, model; search_edge); pending R2
   * - R3
     - the band search can pick a band that cannot reach the carrier
     - high
     - count DIV/16 over 64 REF cycles with the modulator held, B and its neighbour measured, the one that locks with more of the ring's gain (SEARCH_SPLIT), target the spread's centre; vtmon recentres once
     - bench rtl: targets across band boundaries; the model's cold lock at three carriers
     - met: bench rtl's targets across the 6/7 and 7/8 boundaries in 0.1% steps and a sweep of 2.80 to 2.99 GHz, each in the band of the search's rule (now the split between two bands, search_edge); bench model's cold starts at every band edge's carriers and the three carriers, 6.99 to 9.65 us, none in FAULT (CI of d863766)
   * - R4
     - the 0.9-period step is a slewing, large-signal event that an ideal-pump model misses
     - high
     - Kv ~500 MHz/V, pump window 0.25 to 0.95 V; the model uses the fitted I_UP(VT), I_DN(VT) and f(band, VT) over 0 to VDD
     - the model's step rows (both signs, eight modulator states); loop.track_err_pct at tt
     - the model uses the fitted I_UP(VT), I_DN(VT) and f(band, VT) over 0 to VDD; step_err_ps 15.7 to 27.7 ps over five corners (bench model, hand runs), over 20 at ff_cold, ss_cold, ff_hot; track_err_pct not built; pending phase_step, model_tracking
   * - R5
     - step plus bleed offset plus MASH excursion reaches the detector's blind time near +2 pi: a slip
     - high
     - bleed 4.25% of Icp; blind time <= 150 ps at the slowest corner; the model's detector takes the fitted blind time
     - bench detpump: blind_ps at five corners; the model's step at eight modulator states, a slip failing
     - blind_ps 40 (tt), 130 (ss_hot), 30 (ff_cold), 110 (ss_cold), 30 ps (ff_hot), within 150 ps at every corner (bench detpump, CI of d9ae082, schematic); step_slips = 0 in the model's sixteen steps at every corner (bench model, same run); done on the schematic (the drawn detector in the level: pending layout)
   * - R6
     - the ratio bits change while the 2/3 cells sample them: mixed words
     - high
     - p_latch loads the word at the divided edge, after cell 1 has sampled it
     - bench div: P from a flop on the real DIV through delays 0.2 to 3 ns, word by word
     - p_latch (one TSPC flop a bit) loads at the divided edge; bench div: 0 errors at all five corners with the word written 0.202 to 3.019 ns after DIV from both drives (hand runs, 2026-12-21, schematic, with the bias cell's VCM following the threshold); done
   * - R7
     - drift after calibration and writes while locked go unseen by a count-only lock detector
     - high
     - pmon's LATE flag makes lock_det phase-based; vtmon's HI/LO while locked sets DRIFT and re-runs the search; writes while locked go through the search
     - bench rtl (drift, writes in every state, DIV at 100.3 MHz never locks); the model's drift runs
     - lock_det and seq built; bench rtl: +2% drift no search, -5% sets DRIFT and searches after 2.65 us, DIV at 100.3 MHz never locks, writes in all nine states; pmon and vtmon drawn (bench monitors); the ring drifts -8.5 to -9.6% over temperature (osc); the model's drift runs not run; pending R7
   * - R8
     - the FREQ clamp lets N (1 - d) fall below 28.0
     - medium
     - clamp N <= 29.9 and N (1 - d) >= 28.0, STATUS.ERR and PSLVERR
     - bench rtl: writes at, inside and beyond both bounds, spreading on and off
     - regs built; bench rtl: writes at, inside and beyond both bounds, spreading on and off, PSLVERR and STATUS.ERR: pass (162 checks, 0 failures, hand run)
   * - R9
     - the divider must divide at every frequency the band search visits
     - high
     - cell 1 sized for the ring's top band at ff_cold (~4.7 GHz)
     - bench div driven by the ring at its top band, five corners
     - right from the top band (3.06 to 4.91 GHz) and from the 3.0 GHz drive at all five corners (bench div, CIs of d9ae082 and 1bcf899, schematic) since VCM follows the clock switches' threshold (notes/div-ffhot.md); in the whole deck at ss_hot the divided edges now come, the followers held at their operating point through the start (notes/loop-sshot-div-edge.md); the divider still fails at three crossings (notes/crossings.md) and miscounts in the whole deck at ss_cold (W5); pending R9
   * - R10
     - the transistor loop run does not fit CI's time from a cold start
     - medium
     - start the transistor deck from the behavioural loop's state; fewer than ~500 MOS
     - bench loop's own run time, points and ms a point
     - bench loop at tt is the settling run and then one run of the whole deck, 50 cycles after a 200 ps step: locked 1, 1157 CPU s in the CI of d863766 with nothing else running (inside the plan's 30 CPU minutes), 2366 in the CI of b382004 beside other runs; pending R10, W8 (not shown on a loaded machine)
   * - R11
     - quantization jitter at 5 MHz and the worst corner leaves the stretch row no room
     - medium
     - bandwidth held to 4.4 to 4.8 MHz
     - model.rj_ps at five corners, by source (model/budget.py)
     - model/budget.py: rj 8.2 to 12.0 ps at five corners with the fitted loop (bench model, hand runs, 2026-12-21), MASH the largest term; the divider and detector term an estimate; pending R11, budget_divider
   * - T1
     - the bias tracks mobility: IT 65.5 uA at ss_cold, 108.6 uA at ss_hot, and every swing with it
     - high
     - the beta multiplier stays as core and start-up; tail references V/R in the loads' resistor type (an OTA holds VMID across an rppd)
     - osc and div with the bias cell in their decks, swings printed at five corners
     - V/R tails built; osc and div run with the bias cell; swings 0.41 to 0.58 V pp (ring) and 0.34 to 0.45 V pp (cell 1's gates) over five corners (hand runs); pending T1 for the remaining spread
   * - T2
     - the followers' 98 fF coupling caps divide the divider's clock; dummies loaded unequally
     - high
     - coupling caps ~5x cell 1's clock-gate capacitance; dummy followers loaded like the live one
     - bench div from the ring through the followers, five corners; amplitude at cell 1's gates
     - ~600 fF coupling caps, 1.0 mA a side, dummies loaded like the live follower; div prints ck_pp_v 0.34 to 0.45 V pp at five corners (hand runs); done
   * - T3
     - the CML 2/3 cells are RC-limited at the top band; VREF's replica in saturation, the tails in triode
     - high
     - cell 1 at half the load and twice the tail; cell 2 half-scale; references biased as the tails
     - the divider row at five corners from the ring's top band
     - cell 1 two leaves in parallel, cell 2 half-scale, drawn by hand: right from the top band and from 3.0 GHz at every corner (bench div, hand runs, 2026-12-21, schematic; ff_hot after the bias cell's VCM was made to follow the threshold, notes/div-ffhot.md); VREF is not yet biased like the triode tails; pending T3
   * - T4
     - the detector's gain doubles near lock (edge pulse shorter than the reset loop); the blind time slips the step
     - high
     - each side's pulse ends on its own delayed output (one reset event); no series gates in the reset loop (code by switched load)
     - bench detpump: gain_ratio each side, blind_ps, overlap_ps at five corners; the dead zone on a grid above the charge noise
     - one reset event built; bench detpump at five corners (CI of d9ae082, schematic): gain_ratio_up 1.00 to 1.05, gain_ratio_dn 1.01 to 1.04, dead zone 0 ps on a grid above the printed charge noise, REF and DIV through kit buffers; done
   * - T5
     - the filter's tap switches barely conduct at mid-rail at ss_cold: Icp R1 moves 0.89 to 1.12 with VT
     - high
     - R3 fixed; no switch in any resistor (C1 calibrated by a bottom-plate bank)
     - bench lpf: the spread of R1 C1 over VT 0.25 to 0.95 V at five corners
     - R3 fixed, no switch in any resistor; bench lpf: R1 C1 moves 0.0002% over VT 0.25 to 0.95 V at five corners (hand runs); done
   * - T6
     - the pump switches are too resistive for the headroom: I_UP 7.3% down at 0.95 V, ss_hot
     - medium
     - switches four to five times wider
     - bench detpump: I_UP(VT), I_DN(VT) at the trim top, five corners
     - switches 4.5x wider; bench detpump: I_UP drop at the trim top 0.6 to 2.9%, I_DN 2.7 to 5.0% at five corners (hand runs); done (the DN side's drop is the sink's headroom)
   * - T7
     - the whole deck is slow because of static logic (~850 MOS, 35 ms a point)
     - medium
     - binary segment switches, code by switched load: fewer than ~500 MOS
     - bench loop prints its MOS count, points, ms a point and run time
     - bench loop prints mos, main_points, main_ms_a_point and cpu_s; the divider is down from 284 to 229 MOS, the deck holds 500 (550 before); the loop's cost is now W8
   * - T8
     - segment A's varactor gates sit on the 1.5 V ring node while VT falls to 0 V: thin-oxide overstress
     - high
     - AC-couple every segment, gate bias <= 1.2 V
     - bench osc: the largest gate-to-channel voltage of the sg13_lv devices on VCC nets over a run and a power-down
     - all three segments AC-coupled, gate biases at most 0.76 VCC (1.20 V at ff); osc's vgc_max_v 1.18 to 1.33 V over a run and a power-down (hand runs); done, at the cost of overlap at ss_cold (R2)
   * - V1
     - two delay paths in the detector must agree within 3 ps, or a dead zone of 2 delta opens
     - high
     - both outputs fall on one event: each pulse ends on its own delayed output; equal loads on UP/UPB and DN/DNB
     - bench detpump: gain_ratio each side, dead zone
     - as T4: both outputs fall on one event; dead zone 0 ps at five corners and ten mismatch samples (schematic); the planted fault tests/faults/pfd_own_reset.patch (each side reset by its own output) gives 200 ps at tt
   * - V2
     - a doubled cell-1 tail undoes the coupling-cap fix (0.31 V pp at ss_cold)
     - high
     - coupling cap ~5x the redrawn cell 1's clock gates; follower current for that load at 4.7 GHz
     - bench div prints the amplitude at cell 1's gates, five corners
     - as T2: cap ~5x cell 1's ~120 fF clock gates, ck_pp_v printed at five corners; done
   * - V3
     - R1's switches have no place with rail-side gate drive
     - high
     - R1 and R_rep fixed, C1 a bottom-plate-switched bank
     - bench lpf: spread of R1 C1 over VT; extreme node voltages of a 0.9-period step
     - C1 bank with bottom-plate switches; bench lpf: a 0.9-period step drives VT to 0.96 to 1.22 V up and 0.02 to 0.17 V down, N1 +-50 mV, bottom plates down to -0.05 V at worst (five corners, hand runs); done
   * - V4
     - the two-run path passes a ring that would not lock (4% fast still shows the right count and sign)
     - high
     - the behavioural loop runs the same ten cycles from the same state and ratio sequence: ring frequency within 0.5%, net charge per cycle within 20%
     - bench loop at ss_hot, ff_cold, ss_cold, ff_hot (row corner_lock)
     - built, now from a locked start with the train placed by its own ratios (W3) and the pump's periodic state before the compared cycles (notes/loop-corner-lock.md): ss_hot, ff_cold and ff_hot lock (ring within 0.023%, charge within 4.3 to 11.2%); ss_cold miscounts in the divider (W5) (bench loop, CI of b382004, schematic); pending V4, corner_lock
   * - V5
     - settling, lock, a step and 1.5 us after it do not fit CI on transistors
     - medium
     - at tt one run from the model's state with a ~100 ps error; the large step stays the model's row
     - bench loop at tt: locked, points, ms a point, run time; track_err_pct
     - built: bench loop at tt starts from the settling run's locked state, one run of 50 cycles after a 200 ps step; its figure is now W2's: track_err_pct 19.92% (bench loop, CI of b382004, schematic)
   * - review2-1
     - a phase step makes the sequencer drop lock and search again (4 us) while the step must settle in 1.5 us
     - high
     - loss, count error or drift act only when they last over 2 us
     - bench rtl; the model's step with AUTO on fails on any search
     - bench rtl: a 1.5 us loss burst gives no search, a held loss searches after 2.62 us, +-0.9-period steps start no search; the model's steps (AUTO on) start no search at five corners; fault tests/faults/seq_loss_at_once.patch caught by bench rtl (6 failures)
   * - review2-2
     - a FREQ write in WAIT_LOCK is not acted on; WAIT_LOCK has no time-out
     - high
     - a FREQ or SSC write from SEARCH on restarts the search; WAIT_LOCK times out
     - bench rtl: writes in every state
     - bench rtl: FREQ and SSC writes in all nine states, WAIT_LOCK's time-out with and without AUTO: pass
   * - review2-3
     - the RC calibration runs once and the filter drifts as the chip warms (34 ps at 1.5 us)
     - high
     - rc_cal repeats while locked, RCODE one code at a time; the model steps at the other temperature extreme
     - bench rtl; make model-cal-step
     - rc_cal re-times while locked and moves RCODE one code a step (bench rtl: 8 to 11); the model's step calibrated at ss_cold, stepped at ss_hot: 98.2 ps with the replica held cold (notes/model-cal-step.md), rc_cal's tracking not exercised in the model; pending review2-3
   * - review2-4
     - the logic's timing is not tied to what the divider and the search need
     - medium
     - the flow's constraints: P valid 0.2 to 3 ns after DIV; DIV-clocked search logic at the top band over 16
     - bench div's delay sweep; bench flow
     - the flow is built (flow/, make flow) with the constraints of rtl/README.md, DIV now at the ring's top band at ff_cold over 16 (3.25 ns); it misses setup at the slow corner and takes about 137 CPU minutes, so it is outside CI (notes/flow-*.md); a pipelined cut of rtl/ closed setup in the synthesised netlist's check but delayed the model's cold lock at ff_hot and was withdrawn (notes/rtl-div-timing.md); pending review2-4, flow rows
   * - W1
     - the pump is fitted with VT on an ideal source or with its switches held: with VT on the lpf cell and the ring's tuning-port load, the same detector and pump at tt gave a zero 73 ps later and a slope 13% lower, so the model's loop gain was high and its settled offset wrong
     - high
     - bench detpump's filter-loaded deck (filter_pump: the lpf cell at its code, the ring's C_VT and the level's wires on VTR, the pump's current through an ammeter; REF a 20 ps ramp and DIV the divider's own edge, recorded from its last cell with DIV's loads in the levels); the model's pump gain g and bleed scale from it, in every model run; the TRIM table re-derived; the held-VT decks stay for the dead zone
     - bench model at five corners: pump_icp_lin_err_pct and the model's own detector and pump over the same offsets (pump_check_slope_pct within 2%, pump_check_zero_ps within 3 ps, pump_check_ok); bench detpump's zero_offset_ps, icp_eff_ua; tests/test_pump_filter.py
     - built (notes/pump-on-filter.md): the model's slope within -0.31 to -0.56% of the deck's and its zero within 0.15 ps at five corners; bw 3.22 to 4.82 MHz, peaking at most 1.69 dB, cold lock 7.10 to 8.49 us (bench model, CI of b382004, model); phase_step still missed (pending)
   * - W2
     - track_err_pct measured a static offset: both runs less one held-VT zero and 32-cycle running means, so a 17 to 39 ps offset difference entered the figure whole (150.1% in the CI of d9ae082)
     - high
     - each run's step response (its error less the behavioural loop's on the same ratio sequence without the step) about its own settled value (the mean of the last 8 of 50 cycles after a 200 ps step); offset_diff_ps printed apart
     - tests/test_loop.py, Tracking: shape differences of 5% and 30% for steps of +200 and -250 ps, static offsets that must not move the figure; bench loop at tt (row model_tracking)
     - built (notes/loop-tracking.md): track_err_pct 19.92% at tt (rms difference 9.85 ps over 49.43), offset_diff_ps -8.5 (bench loop, CI of b382004, schematic): row model_tracking met, with 0.08 points of margin; the transistor loop is still less damped than the model, cause not found
   * - W3
     - the reference train was placed as if every divided period were 1/FREF: the intended first error of 606 ps came out 381 ps in one CI and 718.9 ps in another, and the two-run path's start was a random step of up to ~540 ps
     - high
     - the train placed from the captured edge with that period's own ratio, (16 + P0) over the held ring's timed frequency; run 1 runs the modulator's own sequence and hands on its state (notes/loop-counted-train.md)
     - bench loop prints first_err_ps and first_err_intent_ps at every corner (a miss over 5 ps at tt is a bench error); tests/test_loop.py with a known P0
     - built: the first error 1.1 ps under its intent at tt, 0.3 to 3.6 ps off it at ss_hot, ff_cold and ff_hot (bench loop, CI of b382004, schematic); at ss_cold the divider miscounts before the train (W5)
   * - W4
     - the varactors' gate biases are fixed fractions of VCC, so their C-V steps move ~0.16 V over temperature: kv_ratio 4.43 at ss_cold, phase_step 114 ps there
     - high
     - each gate bias a level plus a replica threshold, collapsed by EN
     - bench osc's kv_ratio at five corners and the crossings; phase_step at five corners
     - not built; pending W4
   * - W5
     - divider cell 2's clock is cell 1's output, DC-coupled near VDD - 0.23 V: at 1.14 V and 125 C both clock switches stay on; p_latch's P0/PB0 gap at ss_bcs_cold
     - high
     - cell 2's clock onto the threshold-following VCM, or shifted by one VGS; p_latch's gap closed
     - bench div at five corners and the crossings
     - not built; bench loop's two-run path at ss_cold miscounts (31 for 29 after a period of 30, p_latch's P1 still half way when cell 2 takes its modulus: notes/loop-corner-lock.md); pending W5, corner_lock
   * - W6
     - a planted fault keeps the drawn cells out of the whole IP: the whole IP's configuration simulates the schematics, so the dead zone after extraction is not judged in it
     - medium
     - the fault patch carries its bug into the layout script too; the layout keys in sculptspread.toml
     - signoff run of sculptspread.toml on the extracted detector and switches
     - not built; pending W6, layout
   * - W7
     - the logic is larger than the analog IP (13,324 cells, 0.173 mm2), misses setup at the slow corner and its flow takes 137 CPU minutes, outside CI
     - high
     - values that change only on a register write computed sequentially on shared arithmetic; the modulator pipelined; under ~4,000 cells; the flow and its DRC in CI
     - bench flow in CI: setup, hold, DRC
     - not built; pending W7, flow rows
   * - W8
     - CI took 302 CPU minutes against 200
     - medium
     - the divider held at its operating point through the start; ~50 points a ring period; the fault aimed at a shorter bench; the model's decks shared within its run
     - every bench prints cpu_s; the sum from the whole CI run
     - bench loop: followers held at the start, ~148 points a ns (xtrtol 7), run 1 ending at its last modulator period; tt 1157 CPU s and 513 to 593 a corner, the whole CI 163 CPU minutes (CI of d863766, nothing else running); 2366, 1026 to 1181 and 271 in the CI of b382004 beside other runs; pending W8, ci_budget
   * - search_vt
     - the detector pulled VT below PRESET in the search: FAULT at ss_hot, 5.8 MHz at ss_cold
     - high
     - PRESET turns the pump off; TRIM re-derived
     - search_reach, search_fault, bw_high
     - met (CI of 96f63e8)
   * - search_edge
     - at ss_cold the nearer band by count locked on the ring's flat part: 1.37 MHz, 3.05 dB
     - high
     - the search's split by boundary; ring fit on 17 points
     - edge_bw_low, edge_bw_high, edge_peaking
     - met (CI of d863766; notes/search-band-edge.md)
   * - search_count_high
     - at ss_cold a search whose two counts read high locked band 3 on the bend: 2.97 MHz
     - medium
     - level-loaded ring fit; split and TRIM table over rings shifted one count
     - count_high_bw_low, count_high_bw_high, count_high_peaking
     - met (hand runs; notes/search-count-high.md)

The second review's cases
=========================

The second review of the plan read the plan and the specification without simulating. Each
case below held for the plan as written when it was read against it; each is stated here in
the project's words, with the rule that the part must follow.

1. A phase step makes the sequencer drop lock
---------------------------------------------
After a 0.9-period reference step the ring slews at about Kv x 0.2 V = 100 MHz, 3.4% of the
carrier, so the edge error falls by about 0.34 ns a reference cycle and stays above pmon's
1.5 ns for some 22 cycles. The plan's lock detector declares loss after 4 LATE flags in 16
cycles, and VT passes vtmon's 0.37/0.83 V drift thresholds on the way: with AUTO on, the
sequencer goes back to SEARCH (4 us), while the step must settle in 1.5 us.

Rule for seq and lock_det: a loss, count error or drift flag sends the sequencer back to
SEARCH only when it persists for longer than 2 us; the phase-step figure is taken with AUTO on,
and the bench fails if a search starts during it.

Status: built in seq and lock_det (a loss, count error or drift acts only after 2.56 us); see
the review table, row review2-1.

2. A frequency write before lock leaves the sequencer in WAIT_LOCK
------------------------------------------------------------------
A FREQ write that moves the carrier by more than the band's reach (28.15 to 29.9: 175 MHz,
0.35 V at 500 MHz/V) while the sequencer is in WAIT_LOCK is not acted on: the plan restarts
the search on a write only while locked, loss and drift act only from LOCKED, and WAIT_LOCK
has no time-out. The loop rails and stays unlocked until disabled.

Rule for seq: with AUTO on, a FREQ or SSC write in any state from SEARCH onwards restarts
SEARCH; WAIT_LOCK has a time-out that returns to SEARCH. The RTL bench writes in every state.

Status: built in seq (writes restart the search from SEARCH on; WAIT_LOCK times out after
6 us); see the review table, row review2-2.

3. The RC calibration runs once, and the filter drifts as the chip warms
------------------------------------------------------------------------
rsil moves about +3100 ppm/K, so a calibration at -40 C leaves R1 about 1.5 to 1.65 times
higher at 125 C. Icp tracks R1, so the loop gain holds, but the zero R1 C1 moves down from
about 0.59 to 0.36 MHz, and the step's slow tail leaves about 34 ps at 1.5 us against the
20 ps limit. Every row calibrates at its own corner's temperature, so none shows it.

Rule for rc_cal and seq: the replica is timed again while locked and RCODE moves one code at a
time; the model runs a phase step calibrated at one temperature extreme and stepped at the
other.

Status: rc_cal re-times while locked, one code a step; the model's run calibrated at one
extreme and stepped at the other is recorded (notes/model-cal-step.md); see the review table,
row review2-3.

4. The logic's timing sign-off is not tied to what the divider and search need
------------------------------------------------------------------------------
The div bench proves the divider for a ratio word arriving 0.2 to 3 ns after DIV; the flow's
figures set no such bound, so a word arriving 8 ns after DIV passes timing and p_latch can load
a mixed word. In the search, DIV runs at the ring's frequency over 16 (185 MHz on target, more
in the top band), so DIV-clocked logic timed at 100 MHz can miscount.

Rule for the flow's constraints: the ratio word is valid 0.2 to 3 ns after the DIV pin, clock
tree included (the window the div bench sweeps); DIV-clocked search logic is timed at the
ring's top-band frequency over 16 (bench osc's f_top_ghz).

Status: the divider side is built (bench div's delay sweep); the constraints for the flow are
written in rtl/README.md; the flow is not built yet; see the review table, row review2-4.