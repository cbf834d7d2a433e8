Design review: cases from the second review
===========================================

The second review of the plan read the plan and the specification without
simulating. Each case below held for the plan as written (architecture.md, sections 2 and 4)
when it was read against it; each is stated here in the project's words, with the rule that the
part must follow and where the case stands. A case whose part is not built yet is also a row
of ``signoff/pending`` (key ``review2-N``), until the part is built.

1. A phase step makes the sequencer drop lock
---------------------------------------------
After a 0.9-period reference step the ring slews at about Kv x 0.2 V = 100 MHz, 3.4% of the
carrier, so the edge error falls by about 0.34 ns a reference cycle and stays above pmon's
1.5 ns for some 22 cycles. The plan's lock detector declares loss after 4 LATE flags in 16
cycles, and VT passes vtmon's 0.37/0.83 V drift thresholds on the way: with AUTO on, the
sequencer goes back to SEARCH (4 us), while the step must settle in 1.5 us.

Rule for seq and lock_det: a loss, count error or drift flag sends the sequencer back to
SEARCH only when it persists for longer than 2 us; the phase-step figure is taken with AUTO on,
and the bench fails if a search starts during it.

Status: not built yet (seq, lock_det, pmon and vtmon are not built yet).

2. A frequency write before lock leaves the sequencer in WAIT_LOCK
-----------------------------------------------------------------
A FREQ write that moves the carrier by more than the band's reach (28.15 to 29.9: 175 MHz,
0.35 V at 500 MHz/V) while the sequencer is in WAIT_LOCK is not acted on: the plan restarts
the search on a write only while locked, loss and drift act only from LOCKED, and WAIT_LOCK
has no time-out. The loop rails and stays unlocked until disabled.

Rule for seq: with AUTO on, a FREQ or SSC write in any state from SEARCH onwards restarts
SEARCH; WAIT_LOCK has a time-out that returns to SEARCH. The RTL bench writes in every state.

Status: not built yet (seq is not built yet).

3. The RC calibration runs once, and the filter drifts as the chip warms
------------------------------------------------------------------------
rsil moves about +3100 ppm/K, so a calibration at -40 C leaves R1 about 1.5 to 1.65 times
higher at 125 C. Icp tracks R1, so the loop gain holds, but the zero R1 C1 moves down from
about 0.59 to 0.36 MHz, and the step's slow tail leaves about 34 ps at 1.5 us against the
20 ps limit. Every row calibrates at its own corner's temperature, so none shows it.

Rule for rc_cal and seq: the replica is timed again while locked and RCODE moves one code at a
time; the model runs a phase step calibrated at one temperature extreme and stepped at the
other.

Status: not built yet (rccal, rc_cal and the model).

4. The logic's timing sign-off is not tied to what the divider and search need
-----------------------------------------------------------------------------
The div bench proves the divider for a ratio word arriving 0.2 to 3 ns after DIV; the flow's
figures set no such bound, so a word arriving 8 ns after DIV passes timing and p_latch can load
a mixed word. In the search, DIV runs at the ring's frequency over 16 (185 MHz on target, more
in the top band), so DIV-clocked logic timed at 100 MHz can miscount.

Rule for the flow's constraints: the ratio word is valid 0.2 to 3 ns after the DIV pin, clock
tree included (the window the div bench sweeps); DIV-clocked search logic is timed at the
ring's top-band frequency over 16 (bench osc's f_top_ghz).

Status: the divider side is built: the div bench sweeps the word's delay from 0.2 to 3 ns
after the real DIV (its result is in the README's table). The flow side is not built yet
(the logic's flow is not built yet).
