# ring: status for the lead (overwritten as the work goes)

Schematic figures at tt from `SIGNOFF_NETLIST=<the cells' sources joined>
python3 bench/osc.py` (hand run, SIGNOFF_CORNER=tt; cells xschem/src/vco_cell.spice and
ef.spice as they are now, level spice/ring.spice; 56 points; run time 400 s with 2 ngspice).
build/netlist/vco_cell.spice (made 15:03) is older than the source: re-run `make netlist`.

- Top band (B = 0000) at VT 0.85 V: **3.891 GHz** (f_top_ghz); at VT 0.35 V 3.549 GHz.
- 2.960 GHz at tt: **band 6 (B = 0110) at VT 0.628 V** (band 5 reaches it at VT ~0.38 V).
- f_low_ghz 2.149, f_high_ghz 3.891, overlap_min 0.492, kv_ratio 1.219 (bands 0, 5, 10,
  15, four quarter-window intervals), ring_ma 15.49 (VCC: 4 vco_cell at ~3 mA + 4 ef at ~1 mA).
- Kv at the carrier (band 6): 422 to 473 MHz/V over the two half-windows; band 0 622 to 735;
  band 15 228 to 278 MHz/V.
- ss_cold, two points only (scratch run of the same decks): band 0 at VT 0.85 V 3.468 GHz,
  band 15 at VT 0.35 V 1.882 GHz. Op at ss_cold: ring tail node 0.33 V, follower emitters
  0.35 V, VCC current 14.4 mA (tt 15.3 mA). The full bench was not run at any corner but tt.
- Live ef into the 5 fF divider stand-in, tt band 7 VT 0.6 V (scratch deck with outbuf):
  CKP/CKN 0.46 V peak-to-peak differential around VCM 0.90 V. outbuf into 2 x 60 fF plus the
  200 um pi line: 0.78 V peak-to-peak differential, 3.82 mA from VCC (5.7 mW).
