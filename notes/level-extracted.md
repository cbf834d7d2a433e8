# level-extracted: the drawn detector and pump switches in the level

Status: tried in hand runs and not yet taken in; signoff/sculptspread.toml still simulates
both cells' schematics (signoff/pending, key layout), for the planted fault and bench loop's
time below.

What was tried: in signoff/sculptspread.toml the cells pfd and cp_sw given their layouts
(`layout = "build/gds/pfd.gds"`, `"build/gds/cp_sw.gds"`, from `make layout`) with
`parasitics = "c"`, as signoff/pfd.toml and signoff/cp_sw.toml extract them. The benches that
list them (detpump, model, loop) then get signoff's extracted netlists of the two cells (the
run's cells.spice says "pfd, extracted by Magic", "cp_sw, extracted by Magic"); every other
cell is still its xschem netlist. Extracted: pfd 137 MOS fingers (72 devices in the
schematic), 14 MIM units, 349 capacitors, 144.0 fF of wiring; cp_sw 28 fingers (8 devices),
40 capacitors, 28.3 fF. Under this configuration's kind (models) signoff has no drc, lvs or pex
check (`signoff run --only` lists no such group for it): those stay with the cells' own
configurations. Here the layout is only extracted, and the extraction still runs the match:
a layout that no longer matches its schematic leaves the benches without a netlist (see the
planted fault below).

Wire loads: xschem/pfd.sch and xschem/cp_sw.sch hold no estimated wire capacitors (pfd's six
capacitors are the reset-delay MIM units), so the drawn cells had none to lose. Every load in
spice/cp.spice is a route between blocks (UP, UPB, DN, DNB detector to switches, 4 fF each;
IUP, IDN, DUMP, VT, RREP) and stays; so do bench detpump's 10 fF REF and DIV routes (kit
buffer to detector). Nothing was changed in spice/cp.spice.

## Bench detpump: extracted detector and switches against the schematic

`signoff sim signoff/sculptspread.toml detpump --corner C --samples 0 -j 1`, with and without
`--schematic`, 2026-12-21, on the netlists of this tree (make netlist layout); cp_core, lpf,
bias, vco_cell and ef are schematics in both. "ext": pfd and cp_sw extracted; "sch": both
schematic.

| figure | tt ext | tt sch | ss_hot ext | ss_hot sch | ss_cold ext | ss_cold sch | ff_hot ext | ff_hot sch | ff_cold ext | ff_cold sch |
|---|---|---|---|---|---|---|---|---|---|---|
| dead_zone_ps (row dead_zone, max 30) | 0 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 0 | 0 |
| offset_step_ps | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| charge_noise_fc | 0.125 | 0.044 | 0.005 | 0.006 | 0.020 | 0.003 | 0.005 | 0.004 | 0.002 | 0.005 |
| icp_ua | 128.9 | 128.9 | 83.6 | 83.6 | 133.7 | 133.7 | 122.5 | 122.5 | 195.8 | 195.8 |
| gain_min_ua | 100.9 | 115.5 | 47.4 | 75.2 | 23.4 | 104.5 | 103.7 | 117.4 | 174.3 | 191.5 |
| gain_max_ua | 148.7 | 143.8 | 139.0 | 95.4 | 228.8 | 177.1 | 160.6 | 140.2 | 230.1 | 220.1 |
| gain_ratio_up | 0.998 | 1.022 | 1.018 | 1.032 | 1.045 | 1.048 | 0.967 | 0.998 | 1.006 | 1.003 |
| gain_ratio_dn | 1.029 | 1.029 | 1.008 | 1.037 | 1.082 | 1.014 | 1.036 | 1.045 | 1.012 | 1.013 |
| q0_fc | -63.07 | -63.56 | -42.77 | -43.21 | -63.16 | -63.52 | -63.06 | -62.94 | -93.00 | -93.40 |
| overlap_ps | 152.3 | 144.9 | 210.3 | 198.0 | 206.0 | 195.0 | 116.2 | 109.6 | 115.9 | 105.9 |
| blind_ps | 40 | 40 | 160 | 130 | 140 | 110 | 30 | 30 | 30 | 30 |
| lock_offset_ps | 505.9 | 506.1 | 531.3 | 532.6 | 473.0 | 475.7 | 549.5 | 546.4 | 493.8 | 494.0 |
| ripple_uv | 13806 | 13925 | 8363 | 8479 | 14639 | 14778 | 13533 | 13642 | 21843 | 21884 |
| spur_dbc (stretch row ref_spur, max -35) | -27.00 | -26.92 | -31.12 | -31.00 | -28.11 | -28.03 | -27.81 | -27.74 | -23.54 | -23.52 |
| cpu_s | 187 | 144 | 214 | 155 | 184 | 158 | 185 | 155 | 218 | 166 |

The pump's DC figures (iup_ua, idn_ua, the window, the trim top, vmid_v, vcm_v) and kv_mhz_v
are the same in both to four digits. The tt schematic run repeats the figures of the frozen
hand runs in notes/layout-pfd.md (0 ps, 1.022 / 1.029, 40, 144.9, -26.92). Row dead_zone is
met on the extracted cells at all five corners (0 ps, 5 ps at ss_cold).

Extracted, the outputs overlap 7 to 12 ps longer (the detector's wiring and the switch
gates' own, 2.3 to 2.8 fF each in cp_sw, on the detector's drivers; not separated here), the
blind time grows by 30 ps at ss_hot and ss_cold (130 to 160, 110 to 140), and the spur moves
by under 0.15 dB. The bench took 26 to 59 s more CPU a corner (runs under the machine's load).

The charge per offset is less smooth on the extracted cells at the slow corners. At ss_cold
the slope between neighbouring offsets is 23 uA from -20 to -15 ps, 229 from -15 to -10 and
31 from -5 to 0 (Icp 133.7 uA; schematic 104 to 177), so the dead zone is taken as the 5 ps
from -5 to 0; at ss_hot it swings 47 to 139 uA (Icp 83.6, half of it 41.8; schematic 75 to
95). Single offsets lie 0.3 to 0.5 fC off a straight line while the charge_noise cycles at
offset 0 agree within 0.02 fC, so the deviation is not the simulator's steps falling
differently (what those cycles measure). This is the swing notes/layout-pfd.md (item 6) found on the detector
bench at ss_cold (the lagging side's arm latch resolving slowly, each cycle's width depending
on the one before), here on both sides and at ss_hot too. The row holds (5 ps against 30),
with a thin margin at ss_hot (least slope 47 against 41.8 uA). Not analysed further here.
At tt the extracted charge noise is 0.125 fC (schematic 0.044), under the 0.161 fC that the
5 ps grid allows.

## Bench model at tt

`signoff sim signoff/sculptspread.toml model --corner tt` (extracted, run 2026-12-21) against
the same with `--schematic -j 1`: every figure equal but fit_overlap_ps 152.3 (schematic
144.9), step_err_ps 23.87 (23.89), tri_nonlin_pct 2.896 (2.895), rj_ring_ps 1.674 (1.673),
rj_pump_ps 0.932 (0.927), rj_ps 10.217 (10.216). Equal in both: fit_icp_ua 128.89,
fit_blind_ps 40, lock_us 7.1, bw_min_mhz 4.263, bw_max_mhz 4.667, peaking_db 1.37,
spread_pct 0.5094, track_err_ps 16.91, no slip or search in the phase steps, rj_bias_ps 2.545,
rj_mash_ps 9.699. Rows: bw_low, bw_high, peaking, cold_lock, spread_depth, random_jitter met;
phase_step missed (23.87 ps against 20), as on the schematic. cpu_s 439 (schematic 438).
bench/model.py still prints "blocks on transistors (schematic netlists)" in its first comment
line whatever netlists signoff gives it.

## Row dead_zone_mismatch (ten samples at tt)

How signoff runs it (its help on spec rows and command benches, and the run folders of this
tree): a command bench runs once for each corner and each sample; in a sample run the header
loads the kit's `_mismatch` model sections (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, hbt_typ_mismatch) with `.option seed=N` for sample N, and $SIGNOFF_NETLIST
is the same netlist as the corner's, here with pfd and cp_sw extracted (checked in the
samples' cells.spice). So every finger of the extracted cells draws its own mismatch. The
kit's threshold and mobility terms scale as 1 / sqrt(m l w), so n fingers together spread as
the one device of the schematic; its width and length terms (dw, dl) are drawn per device
with a fixed sigma, so a device drawn as n fingers sees them about sqrt(n) smaller than the
schematic's single device (read in the kit's MOS mismatch library, not measured here).

`signoff sim signoff/sculptspread.toml detpump --corner tt --samples 10 -j 1` (extracted,
2026-12-21): nine samples give dead_zone_ps 0 (on the 5 ps grid, samples 6 and 10 on the
10 ps grid: charge noise 0.168 and 0.218 fC), Icp 127.2 to 131.5 uA, cpu_s 60 to 72 each;
sample 5 ended in a bench error, dead zone undecided (charge noise 14.3 fC), so signoff prints
the row "not measured: 1 of 10 runs gave no value". The row stays unmet.

Cause of sample 5, from its charge record and a rerun of its deck to 20 ps (build/work only):
the operating point that ngspice finds (dynamic gmin stepping) has the DN side set, SD at 0 V
and DN at VDD, in spite of the deck's .nodeset of SU and SD at VDD, and DUMP at 1.14 V
instead of near VT; the first 10 ns carry -1364 fC (sample 4: -55 fC), and after the one
warm-up cycle the first noise cycle is still 14 fC off the next two (-48.9 against -62.6 and
-63.2 fC). The charges over the offsets themselves rise evenly (0.5 to 0.7 fC a 5 ps step,
-30 to +30 ps), so no dead zone shows there, but the bench rightly decides nothing from a run
whose noise cycles disagree. It is the start-up charge that left the schematic's sample 2
undecided in the CI of 7b2ba50 (12.5 fC), here in another sample. Fix, open: the detector's
DC state under mismatch (the keeper meant to make idle the DC solution does not hold it in
this sample) or a start that lets the pump settle before the noise cycles; both lie in files
this change does not touch (xschem/pfd.sch, bench/detpump.py).

## The planted fault pfd_own_reset

tests/faults/pfd_own_reset.patch changes xschem/pfd.sch only (build: make netlist). With pfd
judged on its layout, the detector that row dead_zone simulates in the fault's copy comes from
the unchanged layout: `signoff extract signoff/sculptspread.toml pfd` on a scratch copy with
the patch applied (make netlist, the tree's build/gds) stopped at the match ("the layout does
not match the schematic: 47 nets in the layout, 48 in the schematic") and wrote no netlist. So
the fault no longer puts a faulty detector in front of the row's bench; whether the faults
check still counts it as caught was not run (a `--only faults` run reruns bench model at five
corners for lpf_rrep_double). Open: the fault needs the same change in layout/pfd.py as in the
schematic (and build "make netlist layout") to reach the row on the extracted detector.

## Bench loop (not run)

bench loop's cell list names pfd and cp_sw, so under signoff it gets the extracted netlists
with no change to the bench: it probes no inner net of either cell (its .ic sets VT, the
filter's n1 and VTR only) and instantiates them by port, in the extracted netlists' order
(the schematic's). What it needs is time: the deck grows from about 495 MOS to about 580
(pfd 72 to 137 fingers, cp_sw 8 to 28) and about 390 wiring capacitors, where its tt run
already has no figure within its 45-minute limit (transistor_lock).

## Row dead_zone_mismatch again, with bench detpump's cold start

Rerun after bench detpump gained its cold start (every charge deck starts from the last point
of a 3 us run from all nodes at 0, and a transient operating point is refused:
notes/pump-sample-start.md): `signoff sim signoff/sculptspread.toml detpump --corner tt
--samples 10 -j 2` with both layouts given, 2026-12-21. Nine samples gave 0 ps, sample 5
among them (charge noise 0.0184 fC; it had ended in a bench error before the cold start);
sample 8 gave no value: its run went over the bench's 15-minute limit, run at the lowest
priority beside a whole CI run on the same machine (the other samples took 50 to 74 CPU
seconds), so it is no figure either way and is to be rerun on a quiet machine.
