# pump and detector: status (bench detpump at the five corners)

Figures from bench detpump (bench/detpump.py), schematic: netlists of this change from
`make netlist` (pfd, cp_sw; cp_core, lpf and bias as in build/netlist on 2026-12-21), hand runs
`SIGNOFF_CORNER=<corner> python3 bench/detpump.py`, two ngspice at a time. REF and DIV through
the kit's sg13g2_buf_2 from 100 ps source ramps; charge at reltol 1e-4 through the in-deck
integrator; TRIM 1000, RCODE 1000, DLY 011 unless named. The dead zone's grid step and the
gain fits are as the bench's docstring defines them. The bench's last edit (how the dead
zone's grid is chosen when the noise is large, and a lock offset outside one period counted as
not found) came after these runs; at every corner here the noise passed the 5 ps grid.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| icp_ua | 128.9 | 83.65 | 195.8 | 133.7 | 122.6 |
| dead_zone_ps | 0 | 0 | 0 | 0 | 0 |
| charge_noise_fc | 0.043 | 0.0088 | 0.027 | 0.042 | 0.030 |
| offset_step_ps | 5 | 5 | 5 | 5 | 5 |
| gain_ratio_up | 1.128 | 1.174 | 1.072 | 1.165 | 1.101 |
| gain_ratio_dn | 1.057 | 1.091 | 1.025 | 1.070 | 1.068 |
| gain_min_ua / gain_max_ua (5 ps slopes) | 117 / 178 | 71 / 126 | 194 / 264 | 115 / 202 | 121 / 183 |
| iup_top_min_pct (TRIM 1111, VT 0.25 to 0.95 V) | 0.97 | 2.92 | 0.72 | 2.01 | 0.61 |
| idn_top_min_pct | 3.97 | 4.97 | 3.12 | 2.74 | 4.82 |
| window_lo_v / window_hi_v | 0.150 / 1.075 | 0.174 / 1.016 | 0.126 / 1.134 | 0.124 / 1.016 | 0.176 / 1.134 |
| bleed_pct | 4.52 | 4.60 | 4.47 | 4.50 | 4.59 |
| q0_fc | -65.7 | -45.1 | -95.7 | -65.5 | -64.7 |
| lock_offset_ps | 510 | 538 | 497 | 479 | 544 |
| overlap_ps | 135 | 184 | 95 | 185 | 95 |
| blind_ps | 120 | 360 | 80 | 340 | 90 |
| kv_band / kv_mhz_v | 6 / 543 | 0 / 547 | 13 / 528 | 2 / 472 | 10 / 519 |
| ripple_uv (VTR at fref) | 6260 | 3199 | 11111 | 6510 | 6235 |
| spur_dbc | -35.4 | -41.2 | -30.6 | -36.3 | -35.8 |
| cpu_s | 177 | 166 | 181 | 196 | 172 |

Through signoff (`signoff sim` of a copy of the configuration whose detpump entry lists
vco_cell and ef and as_printed spur_dbc; --corner tt --samples 10 -j 2; the bench as it is
now): tt gave the same figures as the hand run (dead_zone_ps 0, gain_ratio 1.128 / 1.057,
blind 120 ps, spur_dbc -35.39) in cpu_s 150; the ten mismatch samples gave dead_zone_ps 0
each, charge_noise_fc 0.003 to 0.078, Icp 126.1 to 132.3 uA, cpu_s 40 to 54 each (sample 5's
charge deck took ngspice's transient op after gmin and source stepping failed).

For the loop (bench loop's own functions, run alone at tt): Icp 128.93 uA (128.0 before: the
wider DN switch drops less), zero-charge offset 510 ps by loop's four-point fit (529 before),
PG 0.7950 V (unchanged).

Met: dead_zone_ps 0 at every corner on the 5 ps grid, with the charge noise 4 to 20 times under
the grid's gate; overlap >= 50 ps everywhere; the UP side's drop at the trim top 0.6 to 2.9%.

Open:
- gain_ratio_up above 1.10 at tt, ss_hot, ss_cold and ff_hot (notes/pump-switch-width.md):
  the 4.5x switches' turn-on transient.
- blind_ps 340 and 360 ps at ss_cold and ss_hot against 150 (R5; notes/pfd-blind.md).
- spur_dbc -30.6 at ff_cold against the stretch row's -35 (Icp 196 uA there: the ripple
  grows with Icp and the trim is held at 1000 in this bench); the ring's varactors on VTR are
  not in the spur deck.
- idn_top_min_pct 4 to 5% at ss_hot and ff_hot: the DN sink's headroom at VT = 0.25 V, not the
  switch.
- cpu_s 196 at ss_cold, above the ~180 s aimed at (about 35% charge decks, 25% the three
  ring points for Kv, 20% the blind decks).

## Since these runs (bench detpump, hand runs on the cells of 9f5a923, schematic)

- The filter's C2 and C3 are 0.80 and 0.20 pF, and the spur deck carries the ring's
  tuning-port capacitance on VTR (ring_cvt_pf): spur_dbc -31.85 (tt), -36.17 (ss_hot), -28.87
  (ff_cold), -31.56 (ss_cold), -34.60 dBc (ff_hot); the stretch row is met at ss_hot only
  (notes/lpf-ring-load.md).
- A cold start runs first and hints the charge decks' operating point; the ten mismatch samples
  at tt give 0 ps with every operating point from Newton (notes/pump-sample-start.md); its
  pump_start_ns is 188 to 725 ns over the corners (notes/pump-startup.md).
- cpu_s 120 to 165 a corner with the cold start and the ring's load added; storing less and
  the shorter fine blind deck save less than those cost (notes/pump-bench-cpu.md). blind_ps
  at ss_cold is 110 ps on the cells of 9f5a923.
