# layout-pfd: the detector drawn (layout/pfd.py)

What it is: a KLayout Python script placing the kit's nmos/pmos/cmim/ptap1 PCells
(SG13_dev) in two rows 1.9 um apart, the UP half left of the axis and the DN half its mirror
image right of it, the reset NAND on the axis; thirteen Metal3 tracks over the gap and the rows'
inner parts (nets shared end to end by hand), Metal2 risers, the taps outside the rows as the
rails (every source runs out to its tap strip in Metal1), the fourteen MIM units below the
p-tap with one TopMetal1 plate on VSS. `make layout` writes build/gds/pfd.gds;
`make doc/pfd_layout.png` draws the picture.

Schematic: xschem/pfd.sch, drawn by hand (UP half above the DN half, the reset NAND between);
its netlist holds the same 72 MOS, nodes and sizes as the generated cell it replaced (checked
with tools/check_netlists.py's device comparison), except the MIM units, whose plates are
swapped: the top plate (TopMetal1, the symbol's first pin) is VSS and the switched node is the
bottom plate (Metal5), so all fourteen units share one top plate and each code bit's units
share one Metal5 plate. The kit's cap_cmim model is a capacitor with 55 mOhm in series with
its first pin, so the swap does not move the simulation: bench detpump at tt, on one frozen
set of the other cells, gave every figure identical to the last digit before and after
(dead_zone_ps 0, gain_ratio_up 1.0222, gain_ratio_dn 1.02922, blind_ps 40, overlap_ps
144.935, spur_dbc -26.9243; hand runs, 2026-12-21, cpu_s 163 and 179).

The drawings and failures on the way, with their fixes:
1. First DRC: pSD.b (the two NAND PMOS' pSD 0.30 apart across the axis) and M1.d (the Via1
   pad on the 0.3 um-wide devices' strips under 0.09 um2). Fix: one pSD over the PMOS row; pads
   0.21 x 0.45. Clean in the kit's deck after that (run_drc.py, density off).
2. First drawing (three channels: PMOS gates above, S/D between the rows, NMOS gates below,
   Metal4 joining them; the output chain between the NAND and the storage nodes): DRC clean,
   LVS match, but extracted RSTN 28.9 fF, SU 19.2, EU 15.4, FU 9.4 fF of wire, and the
   detector set its lagging side twice (notes/pfd-drawn-clear.md).
3. Second drawing (one channel, gates brought out beside their columns, no Metal4 but the MIM
   nodes, storage and arm nodes next to the NAND, 26 tracks one a net): no better (SU 20.4,
   RSTN 26.3 fF): the risers across a 26-track channel cost what the tracks saved. Packing the
   tracks by hand to eight cut SU to 14.5, EU to 10.3 fF, RSTN stayed 26.4 fF (it spans both
   halves, to MUR, MUS3 and MEUR on each side). Still set twice: `signoff run
   signoff/pfd.toml` gave tt 40 ps (slopes -38.6 / -39.9, pulse 408 ps), no figure at ss_hot,
   ss_cold and ff_hot (dead zone undecided) and 0 ps at ff_cold with a 4942 ps pulse: in every
   corner an output stayed high for most of a cycle once one input led; area 1707.8 um2. Making the
   clear path faster fixed that but broke the blind time (notes/pfd-drawn-clear.md);
   withdrawn.
4. bench detector could not pass the extracted netlist with a forced maximum step
   (notes/pfd-bench-step.md).
5. Third drawing, step one (the taps moved outside the rows, the rows 1.9 um apart, the eight
   packed tracks over the gap; columns and tracks as in 3.): 144.4 fF in all, RSTN 21.7, SU
   9.7, EU 6.6, FU 6.1, DLXU 5.0 fF. Shorter risers cut every net, but RSTN kept its span
   (the delay switches between the NAND and MUR) and its coupling (12 fF to DLY1, DLY2, SU
   and SD on the neighbouring tracks), and EU and FU kept 2.3 fF each to REF. Bench detector,
   tt (hand run, extracted): still set twice, 16 of 22 cycles stuck (UP high 8141 ps at
   offset 0), bench error; cpu_s 202.
6. Third drawing, step two: the columns reordered so RSTN's gates (MUR over MUS3, then MEUR)
   come right after the delay switches, then the arm node's clear stack and keeper, FU's gate
   MEUC two columns from FU's inverter and keeper, RSTN within x = +-15.1 um; thirteen tracks,
   each of RSTN, EU, FU and SU with empty neighbours along its span; SU ten tracks above SU2
   so MUR stands over MUS3. DRC clean, LVS match; 143.7 fF in all: RSTN 8.5, SU 9.6 (SD 9.6),
   EU 3.7, FU 3.5 (FD 3.6), DLXU 6.8 (DLXD 6.1), EU1 3.7, SU2 4.1 fF; RSTN's coupling to
   switching nets under 0.8 fF each, EU's and FU's to REF under 0.2 fF. Bench detector, tt
   (hand run): dead_zone_ps 0, slopes 1.0176 / 1.0179, pulse 163.9 ps (the schematic's 162),
   cpu_s 197. `signoff run signoff/pfd.toml -j 2` met the row at all five corners (0 ps;
   slopes 1.0096 to 1.0386), but at ss_cold the slope between neighbouring offsets swung
   0.59 to 1.43 over +10 to +40 ps (UP leading), the row's 0.5 kept by 0.09.
   Cause, from a rerun of that ss_cold deck saving the inner nodes (hand run): once DIV lags
   by 10 to 60 ps, the lagging side's arm node ED is pulled in the window (FD high and RSTN
   still high, 65 ps here) only to 0.55 to 0.85 V, and the arm latch (MEDIP/MEDIN and the
   keeper MEDK) then resolves slowly from about 0.5 V: in every other cycle ED is still 0.53
   to 0.54 V and EDB 0.37 to 0.50 V 1.5 ns after REF, SD sagging 20 to 35 mV under the set
   stack's half-on middle gate; in the cycles between, ED is 0 and EDB high by then. No
   second set follows, but the widths of neighbouring cycles differ by 2 to 7 ps. The
   schematic at ss_cold (bench detector, hand run: dead_zone_ps 0, slopes 1.0236 / 1.0175,
   neighbouring slopes 0.81 to 1.03, cpu_s 88; the same deck rerun saving the inner nodes)
   has the same window (66 ps) and also leaves ED at 0.37 to 0.44 V 0.5 ns after REF once DIV
   lags, but its latch has resolved (ED 0, EDB high) by 1.5 ns in every cycle: the margin is
   thin in the cell itself, and the drawing's wire on ED takes most of it.
7. The drawing now: as 6., with EUB (ED's inverter output, which rises as ED falls) moved
   from the track next to EU's to one four below, where nothing in EU's span is its
   neighbour. EU and ED 3.5 fF (EU to EUB 0.44 fF, was 0.71), every other net as in 6.
   Bench detector, ss_cold (hand run): dead_zone_ps 0, slopes 1.0239 / 1.0191, neighbouring
   slopes 0.84 to 1.43, cpu_s 139.
8. Tried and withdrawn: FU and FD moved from two tracks below SU's to three below (beside UP
   and DN's track), which cut FU to SU from 1.31 to 1.03 fF but raised EU to FU from 0.39 to
   0.47 fF. Bench detector, ss_cold (hand run): dead_zone_ps 0, slopes 1.0466 / 1.0195,
   neighbouring slopes 0.83 to 1.26, cpu_s 171: the same least slope as 7. and the swing not
   gone, so the drawing stays as in 7.

Every capacitance above is extracted from `signoff extract signoff/pfd.toml pfd` (the Cw
elements of the netlist summed per net, couplings counted on both nets; the largest terms of a
net's sum are named); every bench figure is from the extracted netlist unless marked.

Now: 111.4 x 11.4 um (the MIM row and its plate below the p-tap included), 72 MOS drawn as 151
fingers, 14 MIM units; 144.0 fF of extracted wire capacitance in all (RSTN 8.5, SU 9.6,
SD 9.6, DLXU 6.8, DLXD 6.1, EU 3.5, ED 3.5, FU 3.5, FD 3.6 fF). `signoff run
signoff/pfd.toml -j 2` (2026-12-21, extracted netlist): lock, pex, lvs, drc (zero errors in
the kit's deck) and faults (the layout fault, caught by lvs) pass; pfd.area_um2 = 1271.3 (was
1707.8); the row detector_dead_zone is met at all five corners:

| corner | dead_zone_ps | slope_up | slope_dn | neighbouring slopes | pulse_ps | width_noise_ps | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.0185 | 1.0193 | 0.88 to 1.04 | 163.9 | 0.000 | 172 |
| ss_hot | 0 | 1.0213 | 1.0123 | 0.89 to 1.04 | 228.6 | 0.000 | 173 |
| ss_cold | 0 | 1.0239 | 1.0191 | 0.84 to 1.43 | 220.2 | 0.000 | 151 |
| ff_hot | 0 | 1.0123 | 1.0116 | 0.96 to 1.03 | 126.0 | 0.000 | 194 |
| ff_cold | 0 | 1.0128 | 1.0134 | 0.92 to 1.04 | 118.2 | 0.000 | 150 |

The run's one failure is the project's pending list: its row for detector_dead_zone covers
nothing that fails now, and signoff asks for the row to be removed.

The detector and pump together (bench detpump, hand runs, on the extracted detector of 6.
with the other cells' schematics): tt dead_zone_ps 0, gain_ratio 1.018 / 1.026, blind_ps 40,
overlap_ps 147.0, spur_dbc -26.87, cpu_s 159 (the schematic's, in the hand runs named at the
top on a frozen set of the other cells: 0, 1.022 / 1.029, 40, 144.9, -26.92); ss_cold
dead_zone_ps 0, gain_ratio 1.057 / 1.004, blind_ps 140, overlap_ps 202.5, spur_dbc -28.00,
cpu_s 188; its least slope between neighbouring offsets, gain_min_ua 62.9, is under half of
Icp (133.7 uA), at -30 to -25 ps, away from the zone around 0 that the row judges. Not run
on the drawing of 7., nor at the other three corners.

Open: the arm latch's slow resolution at ss_cold (item 6) is a thin margin of the cell's
sizes (the schematic's keeper and arm inverter, 0.3 um each), which the drawing keeps as
they are; in the drawing of 7. the neighbouring slopes at ss_cold still swing 0.84 to 1.43. Not
done of the earlier plan: series stacks sharing diffusion and inverter pairs joined in poly.
SU and SD (9.6 fF) are now the largest sensitive nets: each spans from the delay pull-up
(MULP) to the first output inverter (MU1), sixteen columns.

In the level (tried, not yet taken in: notes/level-extracted.md): with signoff/sculptspread.toml
given this drawing and cp_sw's, bench detpump on the drawing of 7. with the extracted
switches (signoff sim, 2026-12-21): dead_zone_ps 0 at tt,
ss_hot, ff_hot and ff_cold, 5 at ss_cold, where the slope between neighbouring offsets swings
23 to 229 uA (Icp 133.7 uA; 47 to 139 at ss_hot, Icp 83.6): the item 6 swing, in the level's
bench.
