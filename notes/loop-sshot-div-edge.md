# loop: at ss_hot the whole deck gives no divided edge in time (two-run path)

Seen: in the CIs of d9ae082 and 1bcf899 (schematic), bench loop at ss_hot ended in a bench
error, "no divided edge captured after 70 ns", after run 1 (the behavioural settle, locked at
5.4 ppm) and the whole deck's cycles_t run (30,805 points); band 0, ring held at 2.96 GHz. The
same bench on the bias cell that still made VCM = 0.75 VDD (hand run, 2026-12-21,
notes/loop-pump-history.md) gave its first divided edge at 44 ns, periods right from about
70 ns, and locked (charge agreement 13.1%).

What changed between the two: the bias cell's VCM now follows the clock switches' threshold
(0.45 VDD + 0.55 VGS, 0.814 V at ss_hot against 0.855 V before; notes/div-ffhot.md), which
fixed the divider's stall at ff_hot. Bench div at ss_hot counts every word right on the new
cell from both drives (3.0 GHz and the ring's top band, 3.06 GHz) after its own start-up
settle, so the divider counts there once started; what is not known is how long its start
takes in the whole deck, where it must give periods right by the bench's T_REF_MIN of 70 ns.

Cause: not found (no run saved the divider's inner nodes at ss_hot in the whole deck). First
suspect: cell 1's start from the held state with the lower clock common mode at the slow, hot
corner, near the bottom of its working range (the crossings at 1.14 V and 125 C show cell 2's
clock level as the weak point there: notes/div-cell2-clock.md). Fix: open; the row corner_lock
stays pending.

## Cause found, and the fix (2026-12-21, scratch decks, schematic)

Scratch whole decks (no reference, P = 0) at tt and ss_hot with the holds of `ring_op` as
they were, and with the followers' emitters, their AC-coupled outputs CKP/CKN (and the
copies' DP*/DN*) and the HBTs' self-heating nodes also held at the operating point through
the supplies' ramp (notes/loop-counted-train.md, table "The followers' coupling"): without
them cell 1's clock common mode started 0.18 V under VCM (0.639 V against 0.815 V at ss_hot)
and climbed over tens of ns (0.732 V at 52 ns); at ss_hot the divider gave no edge in 80 ns,
at tt its first at 39 ns. With them the clock sat at VCM from the start and the divider
counted 16 right from 7.5 ns at ss_hot (4.1 ns at tt). The cause was the bench's start, not
cell 1 or cell 2: the followers' coupling capacitors start with no charge under `uic`.
Fix: `RING_HOLD` holds those nodes too. The bench's runs at ss_hot with it:
notes/loop-corner-lock.md.
