# div: one deck a drive, the register delay swept inside it

Cause: bench div ran six decks a corner, one after the other under signoff: four from the
3.0 GHz source (one for each ratio register delay 0.2, 1.0, 2.0, 3.0 ns) and two from the
ring's top band (0.2 and 3.0 ns only), 15 words each. It took 34 to 46 minutes a corner,
most of it the ring decks, far over the CPU time CI can give it at five corners.

Fix (bench/div.py; its docstring has the details):
- One deck a drive. DIV goes through four XSPICE d_buffers (0.2, 1.0, 2.0, 3.0 ns, less the
  56 ps of the bridge, flop, gates and half the dac ramp after them), each clocking its own
  copy of the same d_state word table. A counter on the undelayed DIV selects one copy a word,
  cycling through the four delays, through an AND-OR multiplexer per bit. The select lines rise
  in 10 ps and fall in 30 ps (make before break) and settle 41 ps after DIV, while every copy
  still holds the word before until 155 ps after DIV (the 0.2 ns copy): the two copies enabled
  during the change carry the same bits, so P_IN has no event there. The bench measures each
  word's write time on P_IN (it fails unless it is the selected delay within 0.1 ns) and fails
  if a P_IN bit crosses mid-rail twice in a period.
- 14 words a deck: the start-up word 16, then 13 seeded random words, each different from the
  one before, whose 12 transitions hold every (P0 before, ratio) pair of 27..31 and 16 once;
  3 or 4 judged words at each delay (the bench fails under 3).
- The run stops at the DIV edge that ends the last word's period (a digital count of DIV
  edges, ngspice `stop when`); the old length from the lowest frequency plus two words stays
  as the limit. Only the written vectors are saved.
- Drive (b) holds the register at word 16 until 20 ns. Found on the way: released at 2 ns, the
  first judged period (10 to 18 ns, tt) counted 33 for word 29 while CKP/CKN's common mode
  settled from 0.94 to 0.91 V (the followers' 98 fF coupling into 40 kOhm; a 30 ns probe of
  the deck gave 0.96 to 0.98 V up to 8 ns, 0.909 V at 14 ns, 0.903 V at 18 ns). The same
  transition (16 to 29, 1.0 ns) counts right later in the run. The bench prints the input's
  common mode over the first and the last judged period (0.8946 and 0.8943 V at tt).

CPU time, all schematic (xschem netlists of build/netlist):
- Before: 34 to 46 minutes a corner (about 2,000 to 2,800 CPU seconds, one ngspice at a
  time), the six-deck bench in CI's `signoff run`; that bench printed no cpu_s.
- After, tt: cpu_s = 354, run `SIGNOFF_CORNER=tt python3 bench/div.py` (build/work/div/tt,
  2026-12-20, two decks at once): drive (a) 19,505 time points, 96 s, 4.9 ms a point; drive
  (b) 29,750 time points, 255 s, 8.6 ms a point. An earlier run of the same decks gave 348 s.
- After, ss_cold: cpu_s = 480 (bench failed, see below), run `SIGNOFF_CORNER=ss_cold python3
  bench/div.py` (build/work/div/ss_cold, 2026-12-20): drive (a) 21,660 time points, 88 s,
  4.1 ms a point; drive (b) 40,026 time points, 389 s, 9.7 ms a point (an earlier run of the
  same decks: 538 s). Both decks ran to their length limit (144 and 154 ns), as DIV never
  toggled; a divider that divides would stop them at its last word, sooner (not run).

Results of those runs (schematic):
- tt: errors 4 of 26 periods. Drive (a), 3.000 GHz: 0 of 13. Drive (b), 3.923 GHz: 4 of 13,
  words 27 and 31 one input period long (27 at 2.0 and 1.0 ns, 31 at 3.0 and 2.0 ns), the open
  fault of notes/div-cml-p1p0.md; 16, 28, 29, 30 right at every delay they met. Measured
  write delays 0.203 to 3.007 ns; divider power 5.441 mW (a), 5.473 mW (b).
- ss_cold: bench error, "the divider did not run": DIV has no rising edge after the power-up
  glitches (1.1 and 1.7 ns) in either deck; the previous bench's deck (drive a, 0.2 ns, a 30 ns
  run) shows the same. A 15 ns probe of drive (a) at ss_cold: cells 1 and 2 divide (OUT1
  +-0.35 V, OUT2 +-0.6 V differential), but cml2cmos's output CK3 stays between 1.03 and
  1.15 V, so cells 3 and 4 are never clocked. Open: the converter at ss_cold (a divider cell,
  not this bench).

Not run: ss_hot, ff_cold, ff_hot; the bench under `signoff run`.

## `stop when` ended two corners' decks with an error (CI run of 2026-12-20)

Run: `signoff run` in `.ci/run` on a clean clone of the commit that made bench div one deck a
drive. At ss_hot (ring drive) and ff_cold (3.0 GHz drive) ngspice met the `stop when v(DONE)
> 0.5` condition and then printed "doAnalyses: Too many iterations without convergence"
instead of "pause requested", so the bench stopped with an error although the waveform up
to DONE was whole (div_a at ff_cold: 19,427 rows to 128.5 ns). Cause not found inside
ngspice; the two corners' decks met the condition in the middle of a time step's
iterations. Fix: no `stop when`; each deck runs to its length limit, DONE is written with the
waveform, and the check judges the DIV edges before DONE's rise (the bench fails if DONE never
rises). The cost is the rest of the limit (up to ~20% more points a deck).
