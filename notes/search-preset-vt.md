# band search: the detector pulled VT below the preset, and the model's ring was idealised

## The failure

During BIAS, RC_CAL and SEARCH, PRESET is on but the detector keeps running on REF and on DIV
at /16 (about 1.8 x REF), so DN is high for most of each REF cycle. cp_core's UP and DN
sources and its bleed stayed on under PRESET, so the pump sank its current against the dump
buffer through the preset switch, and every count of the band search was taken at a VT below
the preset, by an amount that differs with the corner.

Hand runs, schematic netlists (cp_core as it was):
- DC, the pump core and switches as model/fit.py's pump deck with PRESET on and VT left to
  settle (no source on it): VT with the switches off / DN held on / UP held on, against VMID:

  | corner | off | DN on | UP on | VMID (V) |
  |---|---|---|---|---|
  | tt | 0.5812 | 0.5337 | 0.6344 | 0.5998 |
  | ss_hot | 0.5490 | 0.5031 | 0.6013 | 0.5695 |
  | ff_cold | 0.6126 | 0.5683 | 0.6593 | 0.6302 |
  | ss_cold | 0.5425 | 0.4326 | 0.7157 | 0.5698 |
  | ff_hot | 0.6088 | 0.5881 | 0.6287 | 0.6298 |

  With the switches off VT still sat 17 to 27 mV low: the bleed's ~5 uA into the buffer.
- Transient at ss_cold, spice/cp.spice (detector, switches, core, filter) with the bias cell,
  PRESET on, TRIM 0110, RCODE 1000, 0.6 pF on VTR for the ring's port, REF 100 MHz and DIV at
  2.9 GHz / 16 as 20 ps ramps, 2 us: VT 0.4609 V (mean over the last 0.4 us) against VMID
  0.5698 V.

The model hid it. Bench model held VT during PRESET at VDD/2 through a stated 1 kOhm, and fitted
its ring on an ideal 100 uA tail reference and an ideal 0.9 V VCM with CKP/CKN unloaded: its
top band at 0.85 V was 3.6% above bench osc's at ss_hot. The TRIM table's generator placed the
search's counts at VDD/2 less a count offset of 2 inferred from those runs.

Bench model made honest (this tree's bench on the earlier cp_core; hand runs, schematic, 2026-12-22):
the ring fitted as bench osc runs it (the bias cell in the deck, P0/N0 and CKP/CKN loaded;
its top band at 0.85 V now within 0.2% of bench osc's f_high at tt, ss_hot and ss_cold), the
pump during PRESET taken from its DC tables measured with PRESET on, and twelve cold starts a
corner (three carriers, four start phases of DIV). The new row search_reach (the nearest
band's expected count at least one DIV edge inside band_search's reach check) and bw_high
then fail:

| corner | reach_margin (edges) | bw_min to bw_max (MHz) | peaking (dB) | step_err_ps |
|---|---|---|---|---|
| tt | 1.60 | 4.302 to 4.883 | 1.367 | 26.56 |
| ss_hot | **0.62** | 4.393 to 4.501 | 1.652 | 33.75 |
| ff_cold | 2.02 | 4.356 to 4.886 | 1.298 | 25.52 |
| ss_cold | 1.41 | 4.535 to **5.828** | 1.321 | 33.53 |
| ff_hot | 2.01 | 4.186 to 4.684 | 1.533 | 24.60 |

At ss_hot, 2.990 GHz: band 0 counts 116.2 edges at the search's VT (0.514 V) against a target
of 119.25 and a reach of 3.69, 0.62 edge inside it, so a count one edge low sets err and the
sequencer ends in FAULT (none of the twelve runs' counts fell there). At ss_cold, 2.960 GHz,
band 2 with TRIM 0110 (the entry that the table sized for where the estimate put the counts)
gives 5.8 MHz.

## Cause

- The search's VT: PRESET did not turn the pump off, so the detector's DN pulled VT down (at
  ss_cold 82 mV below what PRESET alone held, in the transient above), and the bleed pulled it
  17 to 27 mV below VMID even with the switches off. band_search's positions and its reach
  check assume counts at VMID.
- The TRIM table's model: its ring was the idealised fit, its counts VDD/2 less an inferred
  offset.

## Fix

- cp_core (xschem/cp_core.sch): PRESET turns the UP source, the DN sink and the bleed off by
  pulling their cascode gates to the rails (VPCU from VPC to VDD, VNCD from VNC to VSS, each
  through a transmission gate of 16u and 32u); the reference loop (PG, VPC, VNC) keeps
  running, so Icp is there as soon as PRESET falls. DC as above, with PRESET on: VT 0.5963,
  0.5652, 0.6275, 0.5664, 0.6262 V at tt, ss_hot, ff_cold, ss_cold, ff_hot, the same to 0.3 mV
  with DN or UP held on, within 3 to 4 mV of VMID. The transient at ss_cold above (with the
  first, narrow gates below): 0.5662 V (VMID 0.5698 V). The pump on its filter (bench model's
  filter-loaded fit) against the cell before: icp_eff -0.3 to +0.1%, the zero 0.2 to 0.9 ps
  earlier.
- The TRIM table (rtl/trim_table.py, rtl/trim_pkg.sv) re-derived from bench model's fits of
  the mended cell at the five corners (the ring as bench osc runs it), the search's counts
  taken at the VT that PRESET holds (the fit's vt_preset), no count offset.

A first cut of the gates, 1u and 2u as the preset input's, did not hold: the cascode gates
then follow each pump pulse through the gates' resistance, and the pump's slope on its filter
fell 2.0% at tt, ss_hot and ff_cold (the zero 2 to 6 ps later); in the CI of its commit
model_tracking read 21.96% at tt (19.92% before, limit 20) and the pump-switch bench's charge
deck at ss_cold found no operating point by gmin or source stepping (cp_sw's own run failed).
With 4u and 8u the slope came within 0.8% at tt, with 16u and 32u within 0.14% (hand runs of
the filter-loaded deck); the switch bench then runs at all five corners (hand runs through
signoff sim of signoff/cp_sw.toml, switch_dead_zone 0 ps).

After the fix (hand runs, schematic, the mended cell and table):

| corner | reach_margin (edges) | bw_min to bw_max (MHz) | peaking (dB) | step_err_ps |
|---|---|---|---|---|
| tt | 1.65 | 4.296 to 4.808 | 1.369 | 26.53 |
| ss_hot | 2.13 | 4.381 to 4.675 | 1.638 | 34.26 |
| ff_cold | 2.22 | 4.281 to 4.737 | 1.265 | 20.63 |
| ss_cold | 1.46 | 4.261 to 4.695 | 1.342 | 33.29 |
| ff_hot | 2.79 | 4.419 to 4.706 | 1.433 | 24.21 |

The CI of 96f63e8 gave the same but step_err_ps 26.52 at tt and 25.47 at ff_hot (cold lock
7.11 us there). No cold start ended in FAULT, before or after; cold lock 6.99 to 8.60 us, spread 0.5048 to
0.5125%, rj 9.64 to 12.10 ps after. phase_step stays missed at every corner; at ff_cold it read
18.07 ps on the idealised ring fit (the CI of b382004), 25.52 ps on the ring as bench osc runs
it before the fix and 20.63 ps after.

The TRIM table's own estimate over the whole carrier sweep (2.80 to 2.99 GHz, 2.5 MHz steps,
not only the rows' three carriers) falls to 2.49 MHz at ss_cold at 2.830 GHz, where band 4
locks at VT 0.68 V and the ring's gain has fallen to 234 MHz/V (the varactor biases, design
review W4; pending R2 and W4), even at TRIM 1110.

The model's stall with the pump held off in the search: notes/model-preset-edge.md.
