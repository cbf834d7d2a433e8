# vtmon: the comparators' kick on VT, and on each other

Block: vtmon (xschem/vtmon.sch). Bench: bench/monitors.py (`vtmon_kick`, `vtmon_thresholds`).

What happened: the four comparators' inputs sat on VT itself, and the threshold sweeps drove
VT from an ideal source, so neither the kick on the pump's node nor its effect on the
decisions was seen. A deck with VT as 1 pF (the filter's C2) held at 0.6 V through 9 kOhm
(R1, with C1 as a DC source) and CLK at 100 MHz (hand run at tt, schematic) gave 12.2 mV
peak to peak on VT, at the reference rate, on the node that the ring's tuning follows through
R3 and C3. A first fix, one 50 kOhm and 1 pF filter shared by the four inputs, cut that to
0.25 mV. Its 50 ns time constant outruns a staircase of one level a clock cycle, so the
sweeps now hold each level with CLK low and then give one clock pulse; run that way (maximum
step 5 ns), CHI read 1, 1, 0, 0, 1 at 8 mV steps from 8 to 40 mV above its threshold (hand
run at tt).

Fix, two changes, whose shares in that reading were not separated: each comparator has its
own input filter, 50 kOhm of rppd and 0.49 pF of cap_cmim, the same cap as its tap, so its
kick lands alike on both of its inputs and not on the other comparators' (the shared node had
the NMOS pairs' kicks one way and the PMOS pairs' the other at each decision); and the
staircase puts a breakpoint every 0.1 ns through the first 1 ns after each clock edge, so the
decision from a few mV is not stepped coarsely (with the own filters but without the
breakpoints, CHI still read 00100011111 over a coarse sweep at ss_hot and ff_cold, hand
runs; with them the sweeps read cleanly at all five corners). Each level is held 150 ns, six
of the filters' 25 ns time constants, which is no lag for VT's drift. Bench monitors at tt
after both: 0.43 mV peak to peak on the same VT node, thresholds within 1 mV of the ladder's.

Left: in continuous clocking each input and each tap drifts a few mV from its comparator's
kick (at VT = 0.6 V, tt: the NMOS comparators' inputs +2.6 to +2.7 mV and taps +2.7 to
+3.3 mV, the PMOS ones' inputs -3.7 to -3.9 mV and taps -4.6 to -5.2 mV, hand run); the bench
prints the largest difference of the two, 1.35 mV at tt (`vtmon_pre_edge_mv`), which the
one-pulse sweeps do not include. It is taken at VT = 0.6 V, not at each threshold.

Figures, bench monitors, schematic, the same hand runs as vtmon-hysteresis.md's table: ripple
on the 1 pF / 9 kOhm VT node (`vtmon_kick_mv`) and what continuous clocking adds
(`vtmon_pre_edge_mv`), both at VT = 0.6 V:

| corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vtmon_kick_mv | 0.43 | 0.28 | 0.69 | 0.23 | 0.75 |
| vtmon_pre_edge_mv | 1.35 | 1.42 | 1.17 | 1.48 | 1.15 |

Not run: the ripple through R3 and C3 onto the ring's node, or its reference spur (the loop);
the continuous-clock shift at each threshold rather than at 0.6 V.
