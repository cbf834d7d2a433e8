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

## The start at the five corners (bench detpump's cold start)

Bench detpump now runs this start in every run (`cold_start`: the charge decks' circuit of
bias, lpf, cp_core, cp_sw, the detector and its kit buffers, every node at 0, VDD, VCC, EN and
the codes ramped in 1 ns, REF and DIV low, VT held at 0.6 V, 3 us) and prints `pump_start_ns`:
the time from which RREP stays within 1% of its settled value (Icp follows RREP). Hand runs of
that function alone (schematic, the cells of 9f5a923, 2026-12-21, build/work/start):

| corner | pump_start_ns | RREP settled (V) | VMID within 1% from (ns) | RREP at 200 / 400 / 600 ns (V) |
|---|---|---|---|---|
| tt | 372 | 0.605 | 29 | 0.003 / 0.605 / 0.605 |
| ss_hot | 427 | 0.578 | 38 | 0.013 / 0.497 / 0.578 |
| ff_cold | 285 | 0.633 | 26 | 0.017 / 0.633 / 0.633 |
| ss_cold | 725 | 0.572 | 36 | 0.000 / 0.000 / 0.090 |
| ff_hot | 188 | 0.638 | 28 | 0.643 / 0.638 / 0.638 |

The bias cell's VMID is up within 40 ns everywhere; the time is PG's slew (RREP stays near 0
until PG comes down to the reference leg's threshold, then rises in ~100 ns). The full bench
printed the same figures at each corner (372.48, 427.33, 284.59, 725.20 and 187.75 ns; hand
runs build/work/a2, a3 and a4), and 359 to 384 ns in the ten mismatch samples at tt
(notes/pump-sample-start.md).

Against the sequencer (rtl/seq.sv): BIAS lasts T_BIAS = 40 REF cycles (0.4 us) and RC_CAL
about 0.6 us more, with PRESET high, and the loop closes only after SEARCH. The start ends
inside BIAS and RC_CAL (under 1 us) at every corner, with 0.27 us to spare at ss_cold; it is
longer than BIAS alone at ss_hot (0.43 us) and ss_cold (0.73 us). Not measured here: whether
anything in RC_CAL or SEARCH leans on the pump's currents (rccal has its own EN and START; in
SEARCH PRESET holds VT on DUMP), mismatch at the other corners, and supplies slower than 1 ns
(the bench ramps EN with the supplies). No design change was made: the start-up pull-down on PG
stays the fix if a later run needs a faster start.
