# cp_core: the reference loop takes ~0.3 us to start from cold

Block: cp_core (xschem/src/cp_core.spice). Runs: scratch decks of bias, lpf, cp_core and cp_sw
(detpump's pump core) from an all-zero start (uic), VDD and EN ramped in 1 ns, VT held at
0.6 V, DN switched on at 5 ns; and the same deck with PG held at its operating point until
10 ns and DN on at 12 ns (2026-12-20, tt, schematic).

- Seen: bench loop's main runs (build/work/loop/tt) started the reference at 78 ns after a
  cold start with the pump doing almost nothing: VT moved by the bleed's share alone while
  DN was high, and the loop only began to correct ~200 ns later, too late to settle within
  the judged window (locked = 0, the 32-cycle mean still moving by 354 ps).
- Cause: the OTA that holds RREP at VMID drives the gate PG of the reference leg, the UP
  source, the copy leg and the trim segments (about 4 pF with the 0.6 pF compensation cap)
  from a tail of a few uA: PG slews at ~1.2 mV/ns, from 1.17 V at power-up to its 0.795 V
  operating point in ~0.33 us (0.952 V at 200 ns). Until then RREP stays near 0 V and Icp near 0: with DN on, the
  pump sank 0.3 to 1.4 uA at 20 to 200 ns (first deck). With PG held until 10 ns the pump
  sank 137.8 uA at 14 ns, 161 uA at 20 ns (RREP overshooting to 0.71 V) and 133.8 to 134.7 uA
  (Icp and bleed) from 40 ns on (second deck).
- In the product the sequencer's BIAS and RC_CAL state (1 us) comes before the loop closes,
  so a 0.3 us start fits it at tt; the other corners are not measured yet (pending
  `pump_startup`). A faster start (a start-up pull-down on PG while RREP is far below VMID)
  is the design fix if a corner misses.
- Fix in the bench: bench loop computes PG's operating point at the corner (a DC deck of
  bias, lpf, cp_core and cp_sw) and holds PG there through a bench switch with the filter's
  nodes, releasing all of them 0.5 ns before the reference train starts: the state the IP
  would be in after its start-up, as the filter's held voltages are the state after
  acquisition.
