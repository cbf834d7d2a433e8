# pump switches: the schematic redrawn for the layout

Block: cp_sw (xschem/cp_sw.sch, drawn by hand; its generated source xschem/src/cp_sw.spice is
gone).

Change: the schematic is drawn as the layout places the devices (layout/cp_sw.py): the UP pair
and the DN pair side by side, each with a shorted dummy at each end. Two differences from the
generated cell:

- MNV and MND: 13.5u in six 2.25u fingers (ng = 6), was three 4.5u fingers (ng = 3). Three
  fingers a twin cannot share one centroid in a row (the positions' sum is odd); six can
  (A B B A A B B A A B B A), and the NMOS row then has the PMOS row's finger order and pitch.
- Dummies MPX1, MPX2 (4.5u PMOS, gate VDD) and MNX1, MNX2 (2.25u NMOS, gate VSS), source
  and drain on VT: LVS matches them with the layout's dummy fingers, and they add their
  junction and overlap capacitance to VT (held by C2, 1 pF, in the loop).

Bench detpump at tt, the same frozen netlists of pfd, cp_core, lpf, bias, vco_cell and ef in
both runs (SIGNOFF_NETLIST on a joined copy, SIGNOFF_DIR a scratch folder, one ngspice at a
time), cp_sw before and after (schematic):

| figure | before | after | change |
|---|---|---|---|
| icp_ua | 128.933 | 128.887 | -0.04% |
| idn_ua | 130.703 | 130.611 | -0.07% |
| idn_top_min_pct | 3.971 | 3.909 | -1.6% |
| dead_zone_ps | 0 | 0 | - |
| gain_ratio_up | 1.0196 | 1.0222 | +0.26% |
| gain_ratio_dn | 1.0298 | 1.0292 | -0.05% |
| gain_min_ua | 114.89 | 115.47 | +0.5% |
| gain_max_ua | 140.61 | 143.79 | +2.3% |
| q0_fc | -64.14 | -63.56 | +0.9% |
| lock_offset_ps | 512.4 | 506.1 | -1.2% |
| overlap_ps / blind_ps | 145.1 / 40 | 144.9 / 40 | - |
| ripple_uv | 6260 | 6244 | -0.3% |
| spur_dbc | -33.86 | -33.89 | - |
| cpu_s | 179 | 182 | |

Every figure is within 2% but gain_max_ua, the largest of the 5 ps slopes: one slope over one
5 ps step, which moves by 9 uA (7% of Icp) for 0.044 fC of charge, the after run's
charge_noise_fc (0.0083 fC before). The fitted slopes (gain_ratio_up, gain_ratio_dn) moved
by 0.3% or less. Not checked: whether the noise figure's rise comes from the finger count or
from where the steps fell; the other corners were not rerun with the frozen cells.
