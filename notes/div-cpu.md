# div and osc: CPU time a corner against the plan's 3 minutes (open)

The plan gives benches osc and div about 3 CPU minutes a corner each. Both were 7 to 10.

What was done:
- div: one deck a drive (as before), now 8 words a drive instead of 14: the twelve (P0 before,
  ratio) pairs and the four register delays are covered by the two drives together (each
  drive judges all six ratios; drive b's delay counter starts two delays further on); drive
  b's run is sized from a ring-only deck's timed frequency (3% slack) instead of a fixed
  3.2 GHz floor and 2 spare words, and its step from that frequency instead of 4.5 GHz.
- osc: 37 points instead of 56 (both window ends of every band; 0.6 V only in bands 0, 5,
  6, 10, 15), each sized from the period of the point before it (8% slack instead of a 1.3x
  step and 0.75x length), 10 timed cycles instead of 21 (SETTLE 5, windows 2 and 3 cycles).

What was added, as the design review asks: the bias cell in both benches; the real
followers on the 3.0 GHz drive; cell 1 as two div23_cml; osc's stress and drift decks.

Result (hand runs, schematic, 2026-12-21; cpu_s as the bench prints it, two ngspice at once):
- div tt: cpu_s 716 (drive a 16,618 points at 18.3 ms, drive b 17,725 at 32.0 ms);
  ff_cold 845 (a 15,797 at 16.2 ms, b 19,736 at 32.6 ms).
- osc tt: cpu_s 239 with SETTLE 3 (37 points, stress and drift decks); SETTLE 5 adds ~20%.

Why it does not reach 3 minutes: a time point costs ~41 us a PSP device (kit notes). The
divider with the bias cell and one follower is ~360 MOS (16 to 18 ms a point); with the ring
~460 MOS and 16 HBTs (32 ms a point). Eight words a drive at 50 points an input cycle are
~16,000 points a drive: ~4.5 and ~9 minutes. The ring level with the bias cell costs ~8 ms
a point; 37 points of ~12 cycles at 54 points a cycle are ~24,000 points, ~3.3 minutes.
Routes not taken: fewer points a cycle (the kit notes' rule is 50 for frequency), fewer
words (every ratio at both drives), a lighter p_latch (76 MOS of static flops and keepers;
a TSPC flop would save ~32 MOS, ~9%).

## Second round: fewer MOS, a shorter start-up, no slack on the 3.0 GHz deck (still open)

What changed: the divider 284 to 229 MOS (notes/div-lean-cells.md); T_RESET 8 to 5 ns (the
followers' coupling settles in ~3 ns; the first judged period starts two DIV periods later);
drive (a)'s length and step from 3.0 GHz without the 3% slack the ring's drive needs.
Result (bench div at tt, the five-corner hand runs of notes/div-status.md, one ngspice at a
time, the machine's load average 8.7 to 9.6 on 8 cores): drive (a) 14,800 time points at
13.4 ms (the first round: 16,618 at 18.3 ms), drive (b) 15,929 at 27.7 ms (17,725 at 32.0 ms);
cpu_s 621 (the first round 599 to 716 at tt under less load). The other corners: the table in
notes/div-status.md.
Why it is still ~3 x over 180 s: drive (b) holds 229 + 29 + 68 MOS and 16 HBTs and costs
~28 ms a point at 50 points an input cycle; its eight words and start-up are ~250 input
periods, ~16,000 points: ~440 s alone. Routes not taken: fewer points a cycle (25 a cycle
gave 1,616 instead of 2,629 points and the same DIV edges within 2 ps in a 14 ns probe at tt,
but 20% less CPU, as each point took more iterations; the kit notes keep 50), fewer words
(each drive must see every ratio), one deck for both drives (every point would then carry
the ring).

## Third round: drive (a) at 30 points a cycle (still open for drive b)

Where the points come from (schematic, 12 ns probes of the bench's decks at tt with words 16,
27, 16, 31, build/work/div/probe/cpu_*, and 4 ns cuts of drive (b)'s deck,
build/work/div/stepx, 2026-12-21):
- Drive (a): the step sits at the bound (PTS a cycle) most of the time. 50 a cycle: 2,270
  points, 6,956 iterations; 30 a cycle: 1,553 points, 5,058 iterations; the DIV edges agree
  within 1 ps and the input period is the same (333.738 ps).
- Drive (b): the step is the simulator's own, ~4.0 ps (5% to 95%: 3.9 to 4.2 ps) whatever the
  bound: 3,038 points at 50 a cycle, 3,042 at 25, and a 20 ps bound gives the same steps. The
  ring alone (divider out of the deck) takes the same steps, so the ring sets them. trtol 14
  or 30 changes nothing (the same points; at 14 also the same iterations); method=gear takes
  smaller steps (2.9 ps); reltol 3e-3 takes 2,469 points but moves the start-up's second DIV
  edge from 3.77 to 4.03 ns, so it was not taken (a looser tolerance is a weaker bench).
What changed (bench/div.py): PTS 30 a cycle for drive (a), 50 (a bound only) for drive (b).
Result (bench div, hand runs, schematic, 2026-12-21, two benches at once, one ngspice each,
load average 7.8 to 9.5 on 8 cores; run folders build/work/div/r2/CORNER): drive (a) ~10,070
points a corner (14,816 at ff_hot with 50 a cycle, build/work/div/r1/ff_hot); cpu_s ff_hot
369 (515 with 50 a cycle), tt 391, ss_hot 347, ss_cold 467, ff_cold 547 (notes/div-status.md).
Why it is still over 300 s: drive (b) takes 67 to 80% of the decks' elapsed analysis time
(12,812 to 18,606 points of the ring's own ~4 ps step, 229 + 29 + 68 MOS and 16 HBTs).
Routes not taken: a looser reltol (above); fewer words (each drive must see every ratio); a
shorter T_RESET or MARGIN (the first judged period starts at the same DIV edge for any T_RESET
between the start-up's first two DIV edges, so a shorter bound only trims the unused end of
the run, which after DONE was 1.5 to 8.9% of each deck's length in run set r2; not run).
