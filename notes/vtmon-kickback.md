# vtmon: the ladder's taps moved with the comparators' kick

Block: vtmon (xschem/vtmon.sch). Bench: bench/monitors.py (`vtmon_thresholds`).

What happened: the first cut had the four taps of the rppd ladder (120 kOhm, ~25 to 30 kOhm
seen from a tap) bare. Hand run at tt (schematic, VT a staircase from an ideal source, CLK
100 MHz): all four flags changed together between VT = 0.50 and 0.70 V, where they should
have changed at 0.37, 0.45, 0.75 and 0.83 V; a DC run of the same cell put the taps at 0.370,
0.450, 0.750 and 0.830 V. Cause: each StrongARM's input pair couples its tail and drain steps
into its gate; VT came from an ideal source, the tap from tens of kOhm with nothing to hold it,
so at the decision each tap sat far from its DC level (the NMOS pairs' taps pulled down, the
PMOS pairs' pushed up).

Fix: a 0.49 pF cap_cmim (18 um square) from each tap to VSS (CT1 to CT4). Same run after: LO
0.3695 V, CLO 0.4495 V, CHI 0.7605 V, HI 0.8465 V (the last two then also carried the
hysteresis of vtmon-hysteresis.md). With the taps' caps 50 times larger the thresholds did
not move (hand run at tt, HI's sweep read the same level for level), so 0.49 pF is enough
for the taps. VT came from an ideal source in these runs; its own kick is in
vtmon-vt-kick.md.
