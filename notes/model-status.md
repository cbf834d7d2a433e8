# model: status

The behavioural loop (architecture section 3) and bench `model` (section 4). Files:

| file | what |
|---|---|
| `model/ring.va` | the ring as a phase integrator, dphi/dt = 2 pi f(band, VT); f and phi out |
| `model/div_phase.va` | the divider's count as the divided phase, dtheta/dt = f / N; DIV where theta crosses an integer; the time step bounded to land just past each crossing (equal steps to a target 0.125 ps past it) |
| `model/deck.py` | the loop deck: ring, divider, the whole logic through `rtl/logic_cosim.sv` in d_cosim, XSPICE detector (fitted overlap and blind time), the pump's fitted tables, the filter with C1's bank, REF as a digital source, the monitors |
| `model/fit.py` | every block measured on transistors at the corner in the run |
| `model/curve.py` | the ring's period against VT between the fitted points (monotone cubic), shared by ring.va's parameters, fit.py and rtl/trim_table.py |
| `model/linear.py` | the linear phase-domain `.ac` deck (and the same transfer in numpy) |
| `model/measure.py` | the figures from the continuous phase states |
| `model/budget.py` | the jitter budget (written alongside; bench model calls it) |
| `bench/model.py` | bench `model`; `--cal-step CAL STEP` for design review case 3 |
| `tests/test_model.py` | tests of fit's parsers, linear, measure |

## How the model reads the blocks (all in the run)

- ring: bands 0 and 15 on a 9-point VT grid from 0 to VDD, the other bands at VDD/2, two check
  points; 1/f = (1 - w_b) T0(VT) + w_b T15(VT) (the ring's period is a fixed capacitance plus
  the varactors' and the bank's), T0 and T15 monotone cubics through the points
  (model/curve.py; notes/model-ring-curve.md). Check points within 0.11% at tt and ss_hot.
  The ring's tuning port as a load on VTR: C_VT(VT) on the same grid (.ac at the ring's
  operating point), in the behavioural deck, the linear deck and the budget
  (notes/lpf-ring-load.md).
- pump: bench detpump's DC deck (I_UP, I_DN, bleed over 0 to VDD at TRIM 1000) and an
  operating point at every TRIM code for the trim scale.
- detector: bench detpump's overlap-and-blind decks (`blind_and_overlap`).
- filter: an `.ac` deck at every RCODE (VT = VDD/2), analysed with bench lpf's `analyse`: R1,
  C1's fixed part and segments, C2, R3, C3.
- monitors: from bench monitors' functions when rccal, vtmon and pmon are in the netlist;
  until then from the plan (the run prints which).
- not measured: the divider's delay (DIV follows theta's crossing by 1 ps; a constant delay
  moves the locked edge error and no figure of this bench); EN and DLY (the detector keeps the
  overlap and blind time of its default code); PRESET's strength (1 kOhm, stated).

## Runs

Hand runs of `bench/model.py` on the schematic netlists netlisted from the xschem schematics
at 02:48 UTC on 2026-12-21 (build/work/model/netlist; several leaves have changed since),
work folder build/work/model/CORNER.

tt, first run with the whole logic (REF a PWL source): lock_us 8.80, bw 4.093 to 4.386 MHz,
peaking 1.526 dB, spread_pct 0.513, tri_nonlin_pct 2.54, track_err_ps 43.2, step_err_ps
printed 10000: the lock check read the lock flag's last rise, which lock_det lowers on every
later-going step (the sequencer stays in LOCKED); the check now reads the flag up to the first
step's pre-step window. The same run's data read that way: 18.22 ps, no slip, no search.
cpu_s 730.

tt, REF as a digital source, ring crossings 3, 5, 7 and the detector on one 20 ps grid
(the run of the table below):
lock_us 8.80 (7.30 at 2.815 and 2.960 GHz), bw 4.094 to 4.374 MHz, peaking 1.526 dB,
spread_pct 0.507, tri_nonlin_pct 2.48, track_err_ps 17.1, step_err_ps 19.03 (no slip, no
search), rj_ps 10.42 (MASH 8.58, bias 5.58, ring 1.74, pump 0.85, filter 0.25), blind time
220 ps (bench detpump's deck as it now is), cpu_s 501 (build 22, fit 245, behavioural runs
141, budget 93).

Every corner, the same netlists (build/work/model/CORNER; tt with two ngspice at once, the
others with one, as under signoff):

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lock_us | 8.800 | 9.980 | 8.620 | 8.800 | 8.810 |
| bw_min_mhz | 4.094 | 3.228 | 5.010 | 3.781 | 5.075 |
| bw_max_mhz | 4.374 | 3.622 | 5.385 | 3.979 | 5.117 |
| peaking_db | 1.526 | 2.192 | 1.183 | 1.602 | 1.350 |
| step_err_ps | 19.03 | 15.66 | 21.71 | 27.74 | 23.78 |
| spread_pct | 0.5073 | 0.5086 | 0.5139 | 0.5059 | 0.5085 |
| tri_nonlin_pct | 2.475 | 1.399 | 3.893 | 2.540 | 3.377 |
| track_err_ps | 17.06 | 18.56 | 18.64 | 19.63 | 18.87 |
| rj_ps | 10.423 | 7.296 | 12.543 | 10.152 | - (budget stopped) |
| cpu_s | 501 | 537 | 552 | 529 | 530 (failed) |

At ff_hot model/budget.py stopped ("budget_stage: Dynamic gmin stepping failed"), so the
bench failed there after printing every other figure. Unmet: bw_high at ff_cold and ff_hot,
peaking at ss_hot (notes/model-trim-by-band.md), phase_step at ff_cold, ss_cold and ff_hot
(notes/model-phase-step.md). Design review case 3: notes/model-cal-step.md.

tt again with the code as it stands (REF digital, columns by name; build/work/model/final_tt,
one ngspice at a time): lock_us 8.800, bw 4.098 to 4.374 MHz, peaking 1.525 dB, step_err_ps
18.99, spread_pct 0.5158, tri_nonlin_pct 2.209, track_err_ps 17.10, rj_ps 10.400, cpu_s 462.
And with rccal, vtmon and pmon from their drawn cells (build/work/model/mon_tt): RCODE 1111,
step_err_ps 78.03, cpu_s 495 (notes/model-rccal-nominal.md).

## Open

- with the drawn rccal, rc_cal picks RCODE 1111 (its RC_NOM is 48 REF cycles, the replica
  trips in 28): notes/model-rccal-nominal.md.
- the rows above that are unmet, and rj at ff_hot (the budget's deck).
- step_err_ps at tt is within 1 ps of the row.
- bench monitors' functions cost about 70 s of CPU at tt when the cells are in the netlist.
- the divider's delay is not measured, so the divider's cells are not simulated here.
- model/fit.py's detector and pump decks are bench detpump's own functions, some private
  (`_blind_run`, `_pump_core`, `_read_dc`): a change of their signatures stops this bench.
- step_out_ps and emi_reduction_db (architecture section 4) are not printed.
- design review R3's cold locks across band boundaries in 5 MHz steps and R7's drift runs
  are not built.

## The circuit fault that moves a model row

The first planted fault for the model's rows put the pump trim's MSB segment on the wrong side
(0.69 x Icp at codes 8 to 15, 1.45 x at 0 to 7); bench model caught it at tt while the TRIM
table gave codes 9 to 10 there (bw_min 4.09 to 2.90 MHz). Once the table was regenerated from
the fits at the five corners (rtl/trim_table.py), tt runs at code 6, where the fault raises Icp
instead, so it no longer lowers bw_min and was dropped. Its place is taken by
tests/faults/lpf_rrep_double.patch: the pump's reference resistor drawn at twice its length,
which halves Icp at every code and pulls the bandwidth under row bw_low's 3.0 MHz.

lpf is now drawn by hand (xschem/lpf.sch and .sym; its source xschem/src/lpf.spice removed;
the netlist holds the same devices, nodes and sizes as the source's, by tools/check_netlists.py's
comparison). tests/faults/lpf_rrep_double.patch was written again against the drawn schematic
(R_rep's l 1287.0u -> 2574.0u). Check, by hand: the patch applied to a copy of xschem/,
lpf netlisted there, and bench model at tt on that lpf with the other cells of 09:29 UTC
(build/work/model/s11/fault_tt): Icp 47.8 to 49.8 uA, bw_min_mhz 2.289 (row bw_low: 3.0),
so the fault is caught at tt. Not run: the other four corners, and signoff's own fault run.
