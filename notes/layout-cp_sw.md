# layout: cp_sw, the pump switches drawn

Blocks: cp_sw (layout/cp_sw.py, schematic xschem/cp_sw.sch), configuration signoff/cp_sw.toml
(row switch_dead_zone of signoff/cp_sw.limits.toml), bench switches (bench/switches.py).

## What is drawn

Two rows, each one PCell of the kit (SG13_dev `pmos`, `nmos`) with 14 fingers of l = 0.13 um
on one active strip: the UP pair (4.5 um fingers) above the DN pair (2.25 um fingers).
Fingers, left to right, `X A B B A A B B A A B B A X` (A the VT switch, B the DUMP switch, X a
dummy with source and drain on VT, its gate off); diffusions `VT VT S DUMP S VT S DUMP S VT S
DUMP S VT VT` with S the shared source (IUP, IDN):

- both twins of a pair have their centroid at the row's middle (A at fingers 2, 5, 6, 9, 10,
  13; B at 3, 4, 7, 8, 11, 12), so a gradient along the row moves them alike;
- the source diffusions are shared by the twins (each S diffusion lies between an A and a B
  finger), so IUP (IDN) needs no wire between the twins;
- the end dummies give the outer A fingers a gate beside them, as the inner fingers have.

Gates are joined in poly at the finger ends (A above the row, B below, a Metal1 bus each side);
the diffusions go up to three Metal2 tracks a row (VT, S, DUMP), and two Metal3 straps join the
rows' VT and DUMP tracks, at equal distances from the rows' centre. Guard rings under 1 um from
the devices: an ntap ring in the PMOS row's NWell (VDD), a ptap ring around the NMOS row (VSS);
the dummies' gates go to their own ring. Ports: VT and DUMP on the Metal3 straps (cell top),
IUP and IDN on their Metal2 tracks (right edge), UP UPB DN DNB on Metal2 stubs (left edge),
VDD and VSS on the rings' Metal1.

The schematic was redrawn by hand to the same order (xschem/cp_sw.sch): the NMOS pair went
from three 4.5 um fingers to six 2.25 um fingers (same 13.5 um), so both rows share one finger
order and pitch, and the four dummies are in it (notes/pump-switch-drawn.md).

## Checks (signoff run signoff/cp_sw.toml -j 1, 2026-12-21, started 10:30 UTC, on this layout,
schematic and bench; the cells around the switches as build/netlist held them then: pfd
netlisted at 10:28, cp_core and bias at 09:49, lpf at 09:52)

- drc: no violation in the kit's KLayout deck, 187 s (density rules not run on a cell without
  density = true; antenna rules not run).
- lvs: 8 devices and 10 ports match (Magic and netgen; the extraction holds 28 fingers).
- pex: 28.33 fF of wiring. By net (build/extracted/cp_sw.spice, `signoff extract`): VT 10.9,
  DUMP 9.6, IUP 8.4, IDN 6.3 fF; gates UP 2.57, UPB 2.75, DN 2.44, DNB 2.30 fF (each pair's
  twins within 0.2 fF of each other).
- area: cp_sw.area_um2 = 165.79 (11.24 x 14.75 um).

- spec, row switch_dead_zone (bench switches on the extracted cp_sw, the pump's sources,
  bias and detector from their schematics; one run a corner, -j 1):

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dead_zone_ps | 0 | 0 | 0 | 0 | 0 |
| icp_ua | 128.9 | 83.6 | 195.8 | 133.7 | 122.5 |
| zero_x_ps (UP less DN at zero charge) | 33.8 | 51.3 | 25.3 | 18.5 | 54.3 |
| slope_up / slope_dn (x Icp) | 0.968 / 1.069 | 0.965 / 1.033 | 0.973 / 1.061 | 0.991 / 1.007 | 0.926 / 1.058 |
| charge_noise_fc | 0.060 | 0.006 | 0.046 | 0.040 | 0.012 |
| offset_step_ps | 5 | 5 | 5 | 5 | 5 |
| width_min_ps (narrower pulse at offset 0) | 163 | 228 | 119 | 218 | 126 |
| cpu_s | 144 | 140 | 157 | 149 | 144 |

  SIGNOFF PASS cp_sw (lef, rebuilt, goals, faults not applicable; mismatch not simulated:
  the row has no samples). Two earlier runs (09:39 and 09:59, the second after the PCells were
  flattened, with the same extraction) gave dead_zone_ps 0 at every corner too, zero_x_ps
  18.3 to 54.1 and width_min_ps 115 to 219 on the detector's netlist of that hour.

zero_x_ps: at zero net charge UP's width exceeds DN's by 18 to 54 ps. Not analysed; two
likely parts are that UP is the DUMP switch's gate, one inverter after UPB (the VT switch's),
and that the DN sink is 2 to 3% above the UP source at VT = 0.6 V (bench detpump's iup_ua,
idn_ua). The slope beside it is 0.93 to 1.07 Icp at the five corners.

Schematic, same bench at tt by hand (build/netlist/cp_sw.spice): dead_zone_ps 0, zero_x_ps
28.3, slope_up 0.980, slope_dn 1.096, cpu_s 98 (on the offset sweep of -80 to 80 ps before it
was moved to -50 to 120 ps, which holds the slope fits at every corner).

## Does the bench see a dead zone?

A scratch copy of the extracted cp_sw with 1 pF added on UPB and on DN (a check of the bench,
not in the product; build/work only) at tt: the detector's drivers no longer swing those gates
past VDD/2 in a pulse, the switches' net charge stays within 0.01 fC of zero over the whole
sweep, and the bench's own functions on that run's data give dead_zone_ps 124 (the whole
sweep, 152 to 276 ps of UP less DN, on the 5 ps grid), which fails the row. That run itself
stopped with a bench error at the slope fit (no points beside the zero-charge point), before
printing; the bench now prints the dead zone before it fits the slopes.

LVS was checked against two scratch schematics (build/work only): MPV and MPD at 26u gave
"XMPV is sg13_lv_pmos W=26 ... W=27 in the layout", and UP and UPB swapped on the PMOS pair
gave "devices wired differently"; both failed the check.

In the level: signoff/sculptspread.toml was tried with this layout and the detector's
(notes/level-extracted.md, bench detpump and model figures against the schematic); it is not
yet taken in.
