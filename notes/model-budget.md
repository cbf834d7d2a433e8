# model/budget.py: the random-jitter estimate (rj_ps) by source

`model/budget.py` gives `rj_ps`, the specification's random_jitter row (estimated random
jitter, 10 kHz to 50 MHz, spreading on, `signoff/sculptspread.limits.toml`), and the rms
jitter of each source. The model bench calls `budget(corner_env, loop, workdir)` with the
fitted loop values at each corner; its docstring lists every input. Everything is simulated
in that call, at the corner's header, on the cells' netlist; nothing is cached. Its tests are
`tests/test_budget.py`; `make phase_noise RUN=<run folder> LABEL="..."` draws
doc/phase_noise.png from the run's `budget_psd.txt`.

## What each source is

| source | from | shaped by |
|---|---|---|
| pump | .noise of bias + lpf + cp_core + cp_sw into VT held at the locked VT; switches off, UP alone (for the bleed's offset, I_bleed / I_UP of a period) and both on (the detector's overlap, a loop input), time-weighted; the pump's devices (cp_core, cp_sw, R_rep) | (2 pi N / Icp)^2 \|G/(1+G)\|^2 |
| bias | the same decks' bias-cell devices (VMID into the pump's reference), and the bias cell's noise voltage on IT_RING (the ring on it, at its DC point) times df/dV(IT_RING), measured on the ring by a 10 mV step of IT_RING | as the pump; (df/dV / f)^2 \|1/(1+G)\|^2 |
| filter | .noise of lpf at VTR, VT left to the pump's impedance (1 TOhm, noiseless) | (Kv / f)^2 \|1/(1+G)\|^2 |
| ring | a pre-run times the ring; then 40 differential charge kicks into stage 0's outputs (a +q and a -q kick at each of 20 places over a cycle, placed by the measured period) in one transient of spice/ring.spice (IT_RING held at the bias cell's voltage, loads as bench osc stands them in), giving h = dphi/dq; .noise of stage 0 (vco_cell and its follower) held at 16 bias points over the cycle, differential short-circuit current: white part at the carrier with the cycle's mean of h^2, excess (flicker) with the mean of h; four stages; plus each stage's tail noise through df/dV(IT_RING) / 4 / gm_tail | \|1/(1+G)\|^2 |
| divider and detector | first-order kT/C edge jitter of stated stages (`EDGE_STAGES`: counts, node capacitances and edge rates from the cells' comments); **not simulated** | N^2 \|G/(1+G)\|^2 |
| mash | bit-true models of rtl/tri_gen.sv (at the register reset values: DEPTH 328, i.e. 0.5005%, HALF 1587) and rtl/mash2.sv, checked in each run against the RTL itself (Icarus Verilog, tri_gen feeding mash2, 4096 edges from reset); then 2^18 edges; running sum of ratio less word, Welch PSD | (2 pi)^2 \|G/(1+G)\|^2 |

G is the linear type-2 third-order loop from the passed Icp, R1, C1, C2, R3, C3, Kv and the
spread's mean ratio N (1 - d/2). rj = sqrt(integral of S_phi from 10 kHz to 50 MHz) /
(2 pi f_out).

## Hand runs (2026-12-21), plan loop values, not fitted

`budget()` run by hand (a scratch driver; work folders build/work/budget/run_*_v4) on the
xschem netlists of the cells as they stood at 03:19 (the bias cell with its V/R tail references),
with the plan's loop values because no fitted loop was at hand: Icp 125 uA, R1 9 kOhm, C1
30 pF, C2 1 pF, R3 2 kOhm, C3 1 pF, Kv 450 MHz/V, N 29.6, TRIM and RCODE 1000, overlap
100 ps (closed-loop bandwidth 4.03 MHz with these values). The band and VT were picked by
hand to put the ring near 2.96 GHz; the ring's own frequency is printed. All figures are
estimates on the schematic (transistor netlists, nothing extracted); ps rms, 10 kHz to 50 MHz.

| corner (band, VT) | ring f | mash | bias | ring | pump | filter | div./det. | total | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt (6, 0.628 V) | 2.967 GHz | 7.94 | 2.79 | 1.89 | 0.83 | 0.25 | 0.06 | **8.67** | 99 |
| ss_hot (1, 0.6 V) | 2.833 GHz | 7.94 | 3.62 | 2.38 | 0.70 | 0.33 | 0.07 | **9.08** | 109 |
| ff_cold (11, 0.6 V) | 3.115 GHz | 7.94 | 1.94 | 1.60 | 0.97 | 0.19 | 0.05 | **8.39** | 111 |
| ss_cold (3, 0.6 V) | 2.890 GHz | 7.94 | 2.35 | 1.90 | 0.98 | 0.21 | 0.05 | **8.55** | 111 |
| ff_hot (9, 0.6 V) | 3.050 GHz | 7.94 | 3.78 | 2.05 | 0.81 | 0.31 | 0.07 | **9.07** | 102 |

Runs run_*_v4, one after another, 50 transient points a ring cycle; the ring's transient
took 66 to 82 CPU s of each (pre-run and kicked run). The same runs with 64 points a cycle
(ss_hot, ff_cold, and the spread's triangle of the plan instead of tri_gen's) gave 9.107 and
8.413 ps against 9.103 and 8.413 with 50. Two runs of the same inputs at tt gave the same
figures to every digit. The mash term is the same at every corner because the loop values
are; with the model's fitted loop it follows each corner's bandwidth. Each corner's ring
sits 1 to 5% off 2.96 GHz, as the hand-picked band left it.

Other figures at tt: h rms 7.35e12 rad/C, cycle mean 1.8e10 rad/C (0.2% of the rms: the
differential path up-converts little flicker); kick fit 7.6 fs rms; df/dV(IT_RING)
2.15 GHz/V; gm of one stage's tail 13.5 mS; I_UP 126.9 uA, bleed 5.84 uA (UP alone 460 ps a
period); the modulator's ratios 28..31, mean 29.526 (the spread's mean N (1 - d/2) = 29.526).
With the plan's triangle (peak round(0.005 N 2^20)) in place of tri_gen's, the modulator
term was 7.966 ps, and the ideal MASH-2 formula, (2 pi)^2 (2 / 12 f_ref)
(2 sin(pi f / f_ref))^2 |H|^2 integrated, gives 7.965 ps. The free-running ring at tt reads
-91.4 dBc/Hz at 1 MHz (figure of merit about -148 dBc/Hz at 18 mW). In the first run (02:49
netlists, same loads) each load resistor gave 3.5e-23 A^2/Hz of the stage's differential
noise current at the carrier, (1/2)^2 4kT/120 Ohm as it should; the pair's HBTs gave
5.0e-23 each and the tail 3.5e-23.

A check of the sensitivity's size, by hand at tt (not part of the bench): the ring deck of
budget.py with a sinusoidal differential current at f0 (1 + 1/20) into P0 and N0 in place of
the kicks, 100 cycles. Theory gives phase modulation at f0/20 of amplitude c1 I / (2 wm),
c1 the first harmonic of the measured h (9.98e12 rad/C). At 2 uA: 1.027e-2 rad measured
against 1.071e-2 predicted (0.96); at 5 uA: 2.610e-2 against 2.680e-2 (0.97). At 100 uA the
ring is pulled (fm 125 instead of 148 MHz) and the check does not apply.

What this shows: after the modulator, the bias cell's noise on IT_RING is the largest term.
The ring's frequency moves ~2 GHz/V with IT_RING (a 10 mV step moves each tail by ~4.6%).
With the first bias cell (beta multiplier mirrors, run of 02:49 netlists) the term was
5.88 ps at tt, its mirror diode's flicker putting ~74 nV/sqrt(Hz) on IT_RING at 1 MHz; the
V/R references bring it to 2.79 ps. A low-pass on IT_RING at the ring (its pole well under
the loop bandwidth) would take most of the rest; that is the bias cell's and the ring
level's to decide.

## Runs after the stage deck's operating-point fix (2026-12-21, 04:36 to 05:20 UTC)

The stage noise deck now solves every operating point by gmin stepping from the start
(`.option noopiter`; notes/model-budget-stage-op.md). All runs below on the xschem netlists
(each run's cells.spice in its work folder: the ff_hot bench run and the hand runs with the
netlists of 04:35, the ff_cold and ss_cold bench runs with the detector's of 04:59; the cells
the budget simulates, bias, cp_core, cp_sw, lpf, vco_cell and ef, the same in all), one
ngspice at a time (SIGNOFF_DIR set), schematic (nothing extracted); estimates, ps rms, 10 kHz
to 50 MHz.

Bench model at ff_hot (`bench/model.py`, work folder build/work/budget2/ff_hot_pre), the
fitted loop at 2.960 GHz: band 10, TRIM 1111, RCODE 1000, VT 0.653 V, Kv 499 MHz/V, Icp
168.0 uA, closed-loop bandwidth 6.573 MHz. rj_ps **13.615**: mash 13.189, bias 2.762, ring
1.690, pump 0.919, filter 0.269, divider and detector 0.082; the bench's cpu_s 558. Every
budget deck converged with no failed step (the stage deck: 34 operating points by dynamic
gmin stepping). The same stage deck without the option also converged here (IT_RING 0.682 V
with these netlists, against 0.827 V in the failed run); the failed run's own deck is the one
the fix was checked on.

Bench model at ff_cold, ss_cold and ss_hot the same way (build/work/budget2/bm_CORNER, ss_hot2):

| corner | loop at 2.960 GHz (band, VT, Kv, Icp, bw) | mash | bias | ring | pump | filter | div./det. | rj_ps | bench cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 10, 0.653 V, 499 MHz/V, 168.0 uA, 6.573 MHz | 13.189 | 2.762 | 1.690 | 0.919 | 0.269 | 0.082 | **13.615** | 558 |
| ff_cold | 12, 0.562 V, 521 MHz/V, 223.6 uA, 5.510 MHz | 13.414 | 1.369 | 1.249 | 0.664 | 0.179 | 0.058 | **13.559** | 527 |
| ss_cold | 3, 0.635 V, 319 MHz/V, 139.7 uA, 2.896 MHz | 5.735 | 2.777 | 2.176 | 0.868 | 0.178 | 0.047 | **6.791** | 480 |
| ss_hot | 0, 0.447 V, 624 MHz/V, 69.7 uA, 4.465 MHz | 7.494 | 3.757 | 2.483 | 1.232 | 0.471 | 0.076 | **8.843** | 498 |

With the fitted loops the modulator's term follows the bandwidth (13.2 to 13.4 ps at 5.5 to
6.6 MHz, 7.5 ps at 4.5 MHz, 5.7 ps at 2.9 MHz) and is the largest term at every corner run;
the random_jitter row's limit is 15 ps. A first bench run at ss_hot (04:47, netlists of 04:35,
build/work/budget2/ss_hot) stopped in the fit before the budget ("blind time above 320.0 ps",
the detector's blind-time search); the ss_hot row above is a second run (05:11,
build/work/budget2/ss_hot2) with the detector's and the converter's netlists of 04:59 and
05:08, the budget's cells as in the others. In all four bench runs every budget deck
converged with no failed step. tt was not run through the bench here.

`budget()` by hand with the plan's loop values (those of the first hand-run table; scratch driver,
build/work/budget2/drv_CORNER), band, VT, TRIM and RCODE of the earlier model runs:

| corner (band, VT, TRIM, RCODE) | ring f | mash | bias | ring | pump | filter | div./det. | total | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt (6, 0.621 V, 9, 8) | 2.963 GHz | 7.94 | 2.78 | 1.89 | 0.86 | 0.25 | 0.06 | **8.67** | 96 |
| ss_hot (1, 0.648 V, 2, 3) | 2.857 GHz | 7.94 | 3.62 | 2.40 | 0.57 | 0.32 | 0.07 | **9.08** | 86 |
| ff_cold (12, 0.633 V, 15, 15) | 3.039 GHz | 7.94 | 1.86 | 1.57 | 1.24 | 0.20 | 0.05 | **8.40** | 112 |
| ss_cold (3, 0.658 V, 5, 8) | 2.911 GHz | 7.94 | 2.19 | 1.91 | 0.89 | 0.21 | 0.05 | **8.51** | 100 |

Every deck converged with no failed step at these four corners. The plain Newton still fails
before the dynamic gmin stepping finds the point in the pump deck at every corner and in both
ring transients at ss_hot and ff_hot; those decks keep ngspice's default path.

## Limits of the estimate (what is not in it)

- The ring's common-mode noise reaches the phase only through the tails' df/dV term; other
  common-mode paths (loads, followers) are left out.
- Stage 0 stands for all four stages; it carries the output buffer's 15 fF stand-in and
  12 fF more wire than the others (the level's other nets cannot be kicked from outside it).
- df/dV(IT_RING) moves the followers' current sources as well as the tails; the tail term
  gives all of it to the tails.
- The white noise that folds from the harmonics is taken at the carrier's frequency.
- The filter's noise is computed with the pump open and without the ring's varactors on VTR.
- The divider and detector term is not simulated (first-order constants); it is two orders
  below the others in these runs. Simulating their edges on transistors (a ring-driven
  divider over a few reference periods, by estimate ~45 CPU s a corner at ~41 us a device a
  point) is not built.
- The ring's phase noise is not checked against a transient-noise run of the ring.
- The modulator's spectrum starts at 3.05 kHz bins; below 100 kHz it is far under the others.
