# layout-pfd: the detector drawn (layout/pfd.py)

What it is: a KLayout Python script placing the kit's nmos/pmos/cmim/ptap1 PCells
(SG13_dev) in two rows, the UP half left of the axis and the DN half its mirror image right of
it, the reset NAND on the axis; one Metal3 channel between the rows with a track per net
(tracks shared end to end by hand), Metal2 risers, taps as the rails (every source runs into
its tap strip in Metal1), the fourteen MIM units under the NMOS row with one TopMetal1 plate
on VSS. `make layout` writes build/gds/pfd.gds; `make doc/pfd_layout.png` draws the picture.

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

Failures on the way, with their fixes:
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
   halves, to MUR, MUS3 and MEUR on each side). Still set twice
   at tt. Making the clear path faster fixed that but broke the blind time (notes/
   pfd-drawn-clear.md); withdrawn.
4. bench detector could not pass the extracted netlist with a forced maximum step
   (notes/pfd-bench-step.md).

Now: 115.9 x 14.7 um (the MIM row's plate below the NMOS row included), 72 MOS drawn as 151
fingers, DRC clean in the kit's deck, LVS match (`signoff extract signoff/pfd.toml pfd`),
198.6 fF of extracted capacitance in all (RSTN 26.4, SU 14.5, UPI 11.5, EU 10.3, DLXU 9.5,
FU 9.0 fF). `signoff run signoff/pfd.toml` (2026-12-21, extracted netlist): lock, drc, lvs,
pex and faults (the layout fault, caught by lvs) pass; pfd.area_um2 = 1707.8; the row
detector_dead_zone fails: tt 40 ps (slopes -38.6 / -39.9, pulse 408 ps), ss_hot, ss_cold and
ff_hot no figure (the widths of identical cycles differ by 21.6, 50.9 and 13806 ps: the
dead zone undecided), ff_cold 0 ps with slopes +41.3 / -41.3 and a 4942 ps pulse. In every
corner an output stays high for most of a cycle once one input leads (the lagging side set
twice), so ff_cold's 0 was no pass of the detector; bench detector now fails any run in which
an output stays high over 2 ns of a cycle (check_returns), which on those five records stops
every corner (7 to 15 of 22 cycles stuck; read from the run's waveforms, not rerun).

Next: the channel scheme is simple, not small. A tighter drawing (series stacks sharing
diffusion, inverter pairs joined in poly, FU and EU a few um long, RSTN's six gates gathered
on the axis) is what the detector needs: the schematic with half the first drawing's wire
capacitance on every net to ground ran clean at tt (bench detector: dead_zone_ps 0, slopes
0.994 / 0.992), with the full amount it set its lagging side twice.
