# model: the phase step leaves 16 to 28 ps at 1.5 us (row phase_step: 20 ps)

Runs: bench/model.py by hand at each corner (schematic netlists of 02:48 UTC, 2026-12-21):
16 steps of 0.9 period, alternately earlier and later, 4 us apart from 14 us, AUTO on,
spreading off; no slip and no search at any corner.

| corner | step_err_ps | bandwidth at 2.960 GHz | blind time |
|---|---|---|---|
| tt | 19.03 | 4.32 MHz | 220 ps |
| ss_hot | 15.66 | 3.49 MHz | 300 ps |
| ff_cold | 21.71 | 5.01 MHz | 100 ps |
| ss_cold | 27.74 | 3.83 MHz | 300 ps |
| ff_hot | 23.78 | 5.12 MHz | 120 ps |

Failure: phase_step at ff_cold, ss_cold and ff_hot; tt within 1 ps of the limit.

What the error is (ss_cold, the first two steps, the 32-cycle mean less its pre-step mean):
-817, -248, -72, -17, -2 ps at 0.5, 1.0, 1.25, 1.5, 1.75 us after the earlier-going step,
and +997, +81, +27, +5, +5 ps after the later-going one. It is the end of the large-signal
recovery itself, not a slow tail: VT swings to the pump's limits (about 0.06 V and 1.03 V at
tt) and the ring slews; the earlier-going step, which drives VT up into the smaller
headroom, is the slower one.

Attempt 1 (a what-if, not the bench): at ss_cold the trim for 4.56 MHz (TRIM 1001 written
to the table through APB before CTRL, the same fit) gives 26.20 ps: the bandwidth is not the
cause there.

Cause, as far as read: the 0.9-period step is slewing-limited (design review R4), and at
1.5 us the recovery has not ended at any corner with less than about 4 MHz of bandwidth and
the present headroom. Not fixed; the row stays unmet with these figures. Routes for the
owners of the pump and filter: more VT headroom above the locked point (the locked VT sits at
0.62 to 0.70 V against a pump that holds to about 1.0 V), or a higher zero (smaller R1 C1 at
the same bandwidth).

## Again on the ring of 05:12 UTC (CI run of 7b2ba50, model)

step_err_ps 26.78 (tt), 21.84 (ss_hot), 18.27 (ff_cold), 116.85 (ss_cold), 53.42 (ff_hot);
no slip and no search anywhere. The worst steps have one sign at each corner:

| corner | earlier-going steps (VT driven up) | later-going steps (VT driven down) | band, VT at 2.960 GHz |
|---|---|---|---|
| tt | 20.2 to 26.8 ps | 13.1 to 16.7 ps | 6, 0.576 V |
| ss_cold | 110.3 to 116.9 ps | 4.8 to 13.5 ps | 3, 0.569 V |
| ff_hot | 10.3 to 16.8 ps | 44.7 to 53.4 ps | 9, 0.500 V |

Analysis. A 0.9-period step is 0.9 x 29.6 = 26.6 ring cycles to make up; the pump drives VT
to a rail, and the ring's frequency there bounds how fast the phase comes back (design review
R4). The headroom the fitted ring leaves from the locked VT to the rails (model/curve.py on
the fits of that run; ring.va's curve):

| corner | band, VT | Kv at lock | f(VDD) - f(lock) | f(lock) - f(0) |
|---|---|---|---|---|
| tt | 6, 0.576 V | 667 MHz/V | 146 MHz | 203 MHz |
| ss_hot | 0, 0.444 V | 726 | 235 | 154 |
| ff_cold | 12, 0.570 V | 636 | 182 | 149 |
| ss_cold | 3, 0.569 V | 521 | 70 | 280 |
| ff_hot | 9, 0.500 V | 474 | 285 | 76 |

The failing sign is the one with under 80 MHz of headroom, at both corners: at ss_cold the
ring's period is flat above ~0.7 V (290.96 to 292.52 ps from 0.71 V to VDD in band 0), so
an earlier-going step rails VT with ~70 MHz to gain; at ff_hot it is flat below ~0.3 V.
While VT sits at the rail the pump keeps charging C1 through R1 (the integrator winds up),
and the phase overshoots afterwards, coming back on R1 C1's time (270 ns): the 32-cycle mean
is still 110 ps out at 1.5 us. Where the headroom is 140 MHz or more (tt, ss_hot, ff_cold),
the worst step is 18 to 27 ps: the same tail, smaller.

What can mend it, and whose part it is:
- the locked VT, placed where both directions keep ~140 MHz: band choice and RECENTRE (rtl
  band_search, seq; vtmon's CHI/CLO window 0.45 to 0.75 V scaled by VDD). At ss_cold the
  next faster band (2) reaches 2.960 GHz at a lower VT; the window would need to know that
  the ring flattens above ~0.65 V there;
- the ring's curve: less flattening at the ends of the window at ss_cold and ff_hot (the
  varactors' AC-coupled bias, review R2/T8; osc's kv_ratio 4.43 at ss_cold);
- the filter and trim (this block): they set the linear tail, not the headroom. A higher
  bandwidth shortens the tail but the table holds 4.4 to 4.8 MHz for peaking and jitter.

Not mended in this block. Runs since, bench model by hand, one ngspice at a time:

| run | what changed | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CI of 7b2ba50 | - | 26.78 | 21.84 | 116.85 | 53.42 |
| 1: dev runs (frozen cells of 09:29 with the new lpf) | filter C2 0.8, C3 0.2 pF; C_VT and the monotone cubic in the model; first new table (bandwidth 4.3 to 5.0 MHz, was 5.0 to 5.7) | 23.87 | 21.03 | 109.07 | 56.48 |
| 2: final runs (cells at 10:34 UTC) | second table; div_phase's edge bound 0.8 | 23.88 | 39.97 | 114.47 | 58.90 |

ff_cold (not in the table): 18.27 ps in the CI run, 18.09 ps in the final run: met.

Attempt 1 lowered the bandwidth by ~15% and the step error moved by -11% (tt) to +6%
(ff_hot): the failing sign is the railed one at every corner, as the analysis says. Nothing
in this block (filter values within the peaking and jitter rows, trim within 4.4 to 4.8 MHz)
gives the ~70 MHz-headroom corners the frequency they lack. Open, with the routes above for
the ring and the search.

The final ss_hot run is a check of the analysis: the detector and pump cells of 10:34 moved
the search, 2.960 GHz locked in band 1 at 0.607 V (band 0 at 0.445 V before), and the step
error went from 21.03 to 39.97 ps, the earlier-going steps failing (29 to 38 ps). The worst
step against the smaller headroom of the lock (f(VDD) - f(lock) or f(lock) - f(0) on the
fit), over the runs above:

| run | lock | smaller headroom | step_err_ps |
|---|---|---|---|
| f_ss_cold | band 3, 0.570 V | 70 MHz (up) | 114.47 |
| f_ff_hot | band 9, 0.510 V | 81 MHz (down) | 58.90 |
| f_ss_hot | band 1, 0.607 V | 103 MHz (up) | 39.97 |
| f_tt | band 6, 0.569 V | 151 MHz (up) | 23.88 |
| a_ss_hot | band 0, 0.445 V | 154 MHz (down) | 21.03 |

The error falls steeply with the headroom and is still ~21 ps at 150 MHz: the row needs
about 200 MHz or more each way at 2.960 GHz (~0.3 V at the ring's gain), which the band
plan (3.4% a band, 100 MHz) can give only with the lock placed at mid-curve and a curve
that does not flatten inside the pump's window.
