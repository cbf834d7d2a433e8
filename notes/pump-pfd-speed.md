# pump: detector reset loop too slow for the blind-time target

Block: pfd (xschem/src/pfd.spice). Target (the plan, "sculptspread: architecture", section 2): overlap >= 50 ps and blind time
(reset + precharge) <= 0.15 ns at the slowest corner, default reset-delay code 3 (011).

What happened (hand decks in build/work/pump/t, tt, schematic):
- An 8-inverter chain of sg13_lv inverters runs at 26 ps per fan-out-of-one stage, almost
  independent of width (w = 0.3u to 2u; 22 ps at 0.15u): self-loading dominates. One
  inverter pair (the delay unit's step T0) is therefore ~50 ps, and code 3 alone adds
  3 T0 ~ 150 ps at tt, before the transmission gates (~45 ps each, loaded) and the loop's
  own gates.
- First cut (2-inverter buffer at the delay input, output-side taps): UP 560 ps wide for a
  50 ps lead at code 3.
- Second cut without the input pair: at code 000 the two resets raced (both storage nodes
  pulled down together, both stopped half-way, outputs stuck near mid-rail). Cause: the
  reset must outlast the storage node's fall; fix: keep one inverter pair at the delay
  input, taken from the storage node (XU / XD) rather than the buffered output.
- The edge pulse with one inverter (instead of three) only reached 0.37 V on node A:
  too short to discharge it; three inverters restored.

Analysis: with DOWN resetting UP through the delay and UP resetting DOWN, both the overlap
and the blind time are ~ the reset loop delay (input pair + code x T0 + 3 Tc + pull-down +
output inverters); the edge-pulse width cancels out. The two can't be separated in this
structure, so a blind time of 0.15 ns at ss needs a loop of ~0.1 ns at tt, i.e. code 0 and
faster gates than this kit's 26 ps stage.

Status: unmet at code 3; figures from bench/detpump.py (overlap_ps, blind_ps) at tt are in
notes/pump-status.md. Open: a faster reset path (fewer stages in the loop, the delay unit's
step made from a loaded-versus-unloaded difference rather than a full pair), and which
default code to keep.

## Second failure: the lagging output's pulse died in the delay line

bench/detpump.py blind deck, tt, first full run (edge pulse of 3 inverters): for a lagging
DIV the DN pulse was 133 ps wide (the edge pulse), and that pulse did not come out of the
code-3 reset delay, so UP was never reset after the first such cycle (UP high from 7.2 ns to
the end of the deck; the bench stopped with "blind time above 500 ps"). In the charge sweep
(+-100 ps) the resets still worked, because near zero offset the lagging output is held up
by the other side's delayed reset. Same run: overlap 503 ps for simultaneous edges.
Fix: edge pulse of 7 inverters (~0.28 ns at tt), below twice the reset loop delay.
