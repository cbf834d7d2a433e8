# Leaves drawn by hand: bias, ef, vco_cell, outbuf, cp_core

These five leaves are xschem schematics written directly (`xschem/CELL.sch` and `.sym`):
devices placed by function and joined by wires, the supplies and a few nets that run between
sections joined by labels, each size's reason in a text beside its device, and the cell's
comments (what it does, its budgets) in a text at the top. Their annotated SPICE sources
(`xschem/src/CELL.spice`, drawn by `tools/xsch.py`) are gone: `make netlist` netlists each as
a drawn leaf (every `xschem/CELL.sch` with no source in `xschem/src`).

| leaf | sections (left to right) | devices |
|---|---|---|
| outbuf | loads, switching pair, tail | 5 |
| ef | P-side follower, tail, series cap, re-bias; N side its mirror image | 8 |
| bias | enable inverter, beta-multiplier core, EN-off and start-up, OTA, V/R reference, three output copies with their unit diodes, VMID/VQ and VCM dividers | 41 |
| vco_cell | switching pair, loads, tail; varactor segments A, B, C (P side above, N side below); segment bias string; band bank bits 0 to 3; fixed C | 44 |
| cp_core | control inverters; eight segment gate switches; reference leg, UP source and copy leg with their cascodes; NMOS diode, DN sink and bleed; cascode gate biases; OTA tail reference; the OTA; dump buffer input TGs, NMOS and PMOS halves; preset TG | 91 |

Internal nets carry the sources' names (labels), so the netlists read as the sources did.

## Check against the sources

Before each source was deleted, the schematic's netlist (xschem, the Makefile's command) was
compared with it by `tools/check_netlists.py`'s `devices()`: the same ports in the same order,
and the same devices with the same nodes and sizes (names, positional nodes and parameters).
All five were the same, every device and node (2026-12-21, against the sources as they stood
in the working tree that morning; outbuf 5, ef 8, bias 41, vco_cell 44, cp_core 91 devices).
The same check run again on `build/netlist/` after `make` netlisted the drawn leaves gave the
same result.

## Benches before and after

Hand runs at tt, one ngspice at a time, on a frozen copy of the tree: "before" the generated
schematics' netlists, "after" the drawn ones (the other cells of the two decks, pfd, cp_sw and
lpf, the same frozen netlists in both). The joined netlists differ only in line order and
comments. Schematic, 2026-12-21.

- detpump: every figure the same to the printed digit (icp_ua 128.933, iup_ua 127.162,
  idn_ua 130.703, bleed_pct 4.52235, window 0.15 to 1.075 V, vmid_v 0.599819, vcm_v 0.899852,
  gain_ratio_up 1.01957, gain_ratio_dn 1.02976, dead_zone_ps 0, blind_ps 40, lock_offset_ps
  512.411, ripple_uv 6260.13), except the ring's gain kv_mhz_v 647.613 -> 647.161 (-0.07%)
  and so spur_dbc -33.8626 -> -33.8687: the "after" run also had bench osc's new timing
  (notes/ring-osc-cpu.md), which detpump's ring measurement uses.
- osc (the "after" run with bench osc's new timing): f_low_ghz 2.1219 -> 2.1224, f_high_ghz
  3.9148 -> 3.9155, overlap_min 0.592 -> 0.593, every one of the 37 points within 0.074%,
  vgc_max_v 1.2499 unchanged, drift_pct -9.369 -> -9.382.
