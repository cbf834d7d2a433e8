# detpump: the bench's CPU time

Block: the bench (bench/detpump.py).

Symptom: 180 CPU s at tt and 193 at ss_cold (hand runs before this change, 2026-12-21, the
cells of 9f5a923), against CI's 200 CPU minutes for every bench. About 55% is the two charge
decks (27 reference cycles at steps of at most 50 ps), then the spur deck, the blind decks, the
ring's three points for Kv and the pump's DC sweeps.

Cause looked for: every transient stored every node and device-internal node at every time
point (the charge decks ~850 vectors), though each reads one or two; and the blind search's
fine deck ran the union of both sides' brackets on both sides, with the bracket's top delay
again though the coarse deck had already registered it.

Fix:
- `save` of the nodes each transient reads (charge decks QI; blind decks UP, DN; spur VTR; the
  ring's decks through bench/osc.py); the solution is the same.
- The fine blind deck runs each side at its own bracket's delays only, 10 ps apart below the
  coarse answer (4 a side, none for a side registered from 0 ps).
- Not touched: the charge decks' steps, cycles and warm-up (charge_noise_fc and the 5 ps
  slopes move with any change of the time steps, by far more than 1%).
- Added in the same change: the cold start (~4 to 5 CPU s, notes/pump-sample-start.md) and the
  ring's tuning-port capacitance for the spur deck (~1 s, notes/lpf-ring-load.md).

Result (hand runs, `SIGNOFF_DIR` set, so one ngspice at a time within the bench; schematic,
the cells of 9f5a923, 2026-12-21; the machine ran other jobs, load 5 to 13 on 8 cores):

| runs | cpu_s before | cpu_s after |
|---|---|---|
| tt, apart (12:53 and 13:16 UTC) | 180 | 157 |
| ss_cold, apart (12:58 and 13:26 UTC) | 193 | 138 |
| tt, side by side (both started at 13:55 UTC) | 159 | 165 |
| tt, one after the other, nothing else of this tree running (14:04 and 14:02 UTC) | 150 | 120 |
| after only: ss_hot, ff_cold, ff_hot (13:39 to 13:48 UTC) | | 126, 129, 164 |
| after only: tt through `signoff sim ... detpump --corner tt -j 2` | | 120 |

The pairs disagree (+4% side by side, -20% one after the other): the machine's load moves
cpu_s by 20% or more between runs, more than this change does. What the change does by
construction: it adds the cold start (4.2 CPU s alone) and the ring's C_VT deck (0.8 s), and
saves the fine blind deck's union of brackets (10 blocks of 6 ns at tt and 20 at ss_cold, now 8 at both)
and the storing. So the bench is not shown to be cut toward 2.5 CPU minutes a corner: at
these loads it takes 120 to 165 s. Most of it is the two charge decks (~55%), whose
charge_noise_fc and 5 ps slopes move with any change of their time steps or cycles; then the
spur deck, the blind decks, the ring's three points (Kv is a 65 MHz difference of two ~3 GHz
figures, so it magnifies any shift of f ~45 times) and the DC sweeps, whose steps were not
tried here. The cold start could take steps of up to 50 ns (3.2 against 4.2 CPU s in a
probe): not done, as its figures are the ones in notes/pump-startup.md.

Printed figures, after against before: the same six digits at tt and ss_cold (blind_ps 40 and
110 ps on the per-side fine deck; charge_noise_fc at ss_cold 0.00287445 -> 0.00287447 fC),
but ripple_uv and spur_dbc (the ring's load, on purpose); new: ring_cvt_pf, pump_start_ns,
start_found.
