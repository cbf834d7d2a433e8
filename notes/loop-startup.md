# loop: starting the transistor deck in lock

Bench: bench/loop.py (whole transistor deck at tt). Runs: hand runs in build/work/loop/tt and
build/work/lt_n30/tt (2026-12-20).

1. **No DC operating point.** The whole deck's operating point failed (gmin stepping, then
   source stepping, then the transient operating point stopped at "timestep too small" on a
   ring transistor) with the ring's stage 0 forced unbalanced by `.ic`. Cause: a ring, CML and
   TSPC latches and the pump's loops give the solver many unstable equilibria, and the forced
   imbalance fights the ring's own load. Fix: start from zero (`uic`) with the supplies, the
   enable and the control bits ramping in 1 ns, the ring kicked by a 30 ps, 0.5 mA pulse into
   stage 0 at 2 ns.
2. **Filter state lost at the start.** With `uic`, `.ic` on VT and VTR did not hold: the
   cap_cmim's own inner nodes start at zero and share charge with the node at once (VTR read
   0.24 V at the first point against 0.71 V asked), and the bleed (5.8 uA) then pulls VT down
   by ~2.5 mV/ns while no reference edge comes (0.71 V to 0.17 V in 40 ns). Fix: the bench holds
   the filter's three nodes (VT, N1, VTR) at the behavioural loop's locked voltages through
   bench switches (1 TOhm when open) and lets go 0.5 ns before the reference train starts.
   The IP itself has no behavioural part; the switches are the bench's initial condition.
3. **The divider's power-up edge.** DIV rises once while the supplies ramp (1.13 ns at tt).
   With no reference edge, the detector holds DN from that edge until the first reference
   edge, ~10 ns later: 1.3 pC into the filter. Fix: pre-run A (4 ns, reference low) finds that
   edge, and the reference gives one lone edge at the same time (`t_clear`), so the detector
   resets at once.
4. **The reference's phase.** Pre-run B (40 ns, filter held) finds the first divided edge of
   the running ring and the ring's frequency in the whole deck; the reference train starts
   0.425 ns (the bleed's offset) before that edge and the held voltages move by the frequency
   error over Kv. In the first test (ratio 30, build/work/lt_n30) the ring ran 1.2% slow with
   the behavioural loop's VT (its loads in the whole deck differ from the osc bench's) and
   the edge error rose from 0.415 to 0.566 ns before the loop pulled it back; the correction
   from pre-run B takes that out.
5. **The ring's frequency settles for ~60 ns after start-up.** With VT held at 0.6246 V the
   ring in the whole deck ran 2.912 GHz at 20 ns, 2.949 at 40, 2.960 at 60 and 2.967 at 90 ns
   (10 ns windows; a scratch copy of pre-run B run to 100 ns, tt), a decay of about
   30 ns, while its amplitude grew only from 0.79 to 0.81 V: a slow start-up transient of the
   HBT stages (self-heating is the likely cause; not separated). The first cut of pre-run B
   timed the ring from 15 to 40 ns and moved VT by +0.11 V, which would have started the main
   run 0.8% fast. Fix: the ring's start-up kick comes at 5 ns, differential, once the bias is
   up (a kick at 2 ns died before the tails were on: the ring then started from numerical
   noise at ~14 ns); pre-run B runs to 95 ns and times the ring from 60 ns; the held voltages
   move by the frequency error at 60 ns; the reference starts at the first divided edge after
   75 ns.
6. **The drift goes on after 60 ns.** Scratch copies of pre-run B run to 150 ns (tt, VT held
   at 0.6246 V, 2026-12-20) timed the ring at 2.958 GHz at 55 to 65 ns, 2.966 at 85 to 95,
   2.970 at 125 to 135 and 2.971 at 145 to 155 ns: +0.25% after the old reference start. The
   same deck with the varactor bias nodes (VGB, VGC and the AC-coupled gates) held at their DC
   values until 8 ns reached 2.988 GHz by 35 ns and then fell to 2.973 GHz at 150 ns: a second
   slow term, not found, so the hold was not kept. Fix: pre-run B times the ring from 90 to
   125 ns and the reference starts at the first divided edge after 105 ns.
