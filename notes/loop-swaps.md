# loop: the swap sequence and a start-up stop with two stand-ins

Script: bench/swaps.py (`make swaps`), stand-ins in bench/behav.py, the divider's in
bench/behav/div_beh.sv. Runs: build/work/swaps/*/tt, build/work/bis/*/tt (2026-12-20).

- **Stand-ins that stop ngspice at t = 0.** The whole deck with every block a stand-in
  stopped at its first time point ("timestep too small; initial timepoint: cause unrecorded").
  A bisection (pre-run A of each deck, build/work/bis) showed it passes with either the
  detector or the ring on transistors and fails whenever both the detector's XSPICE stand-in
  and the ring's B-source stand-in are in: the event-driven detector, the switches and the
  phase integrator form one loop that the first time point does not resolve under `uic`.
  Fix: the sequence's step 0 is the behavioural loop of bench/behav.py (its own deck, which
  locks), and the detector is swapped first.
- **Ideal pump sources into open switches.** The first pump stand-in's ideal 125 uA sources
  pushed into a node with both switches open at t = 0 (VDD still 0): 128 V, no first time
  point. Fix: the stand-in's currents follow VDD as it ramps, and 1 MOhm from each source to
  DUMP (no current once steered, as DUMP follows VT).
