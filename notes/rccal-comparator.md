# rccal: the first comparator tripped late at ff_hot

Block: rccal (xschem/rccal.sch). Bench: bench/monitors.py (`rccal_trips`).

The replica: START high charges C_rep (a copy of the filter's C1 bank, 0.36 of its size) from
VDD through R_rep (two copies of R1), and TRIP rises when VC passes 3/4 VDD, so the trip time
is R_rep C_rep ln 4 plus the comparator's delay: a ratio of VDD, with the threshold from four
equal rppd. The plan's table has the replica charged by VMID/R and tripping at VMID. That
takes an OTA and a mirror (their offset and mismatch add to the trip error), and at VMID
(0.57 V at ss) neither an NMOS nor a PMOS input pair has much drive at ss_cold (Vth ~0.55 to
0.6 V, DC runs of single devices). A step from VDD through R_rep needs neither, leaves VMID
unloaded (no VMID port), and at 3/4 VDD an NMOS pair has drive at every corner; ln 4 = 1.386
halves the RC (and the area) that a trip at VDD/2 would need. The sensitivity to the
comparator's offset d is the same at either threshold: dt/t = 2.9 d/VDD (1.2% for 5 mV).

What was wrong: the first comparator was a five-transistor OTA (PMOS mirror 1u/0.5u, tail
0.5u/4u on EN) and an inverter. Hand runs (schematic, codes 0000, 1000, 1111): at TRIP's rise
VC was 4 to 7 mV below 3/4 VDD at tt but 27 to 29 mV above it at ff_hot, so the trip time
against the filter's R1 C1 (bench lpf's figures, notes/lpf-bank.md) was 1.005 at tt and 1.084
at ff_hot. Cause: the mirror's |Vgs| (0.65 V at tt, DC run) left the pair ~0.1 V of Vds with
its gates at 3/4 VDD, so the first stage had almost no gain and the inverter's threshold,
which moves with the corner, decided where TRIP flipped.

Fix: mirror 4u/0.5u (|Vgs| ~0.45 V; 0.24 V across the pair at ss_cold, DC run), tail
0.5u/8u (7.6 uA at tt), and a PMOS second stage (MP3) twice the mirror's width, which flips
where it carries the tail's current against ML (the tail's twin), then two inverters. DC runs
of the comparator alone, five corners: the input at which TRIP switches was 1.9 to 2.5 mV
above 3/4 VDD with MP3 at 6u and 0.7 to 2.5 mV below with 12u; 8u is in between. What remains
in the transient is the comparator's lag, nearly a fixed delay (VC 11 to 36 mV past the
threshold at TRIP over the five corners, more at the faster ramps of the small codes);
C_rep's fixed part is 8 units rather than 9 so that the lag and VC's own capacitance stand in
for the ninth.

Figures, bench monitors, schematic, hand runs `SIGNOFF_CORNER=<corner> python3 bench/monitors.py`
(2026-12-21), trip time in ns, and its ratio to the filter's R1 C1 at the same code and corner
(bench lpf's figures in notes/lpf-bank.md; the two benches were not run side by side):

| corner | 0000 | 1000 | 1111 | 1000 / R1 C1 | t(0000)/t(1000), filter's | t(1111)/t(1000), filter's |
|---|---|---|---|---|---|---|
| tt | 98.68 | 275.68 | 429.68 | 1.0185 | 0.3579, 0.3603 | 1.5586, 1.5597 |
| ss_hot | 161.36 | 451.34 | 702.36 | 1.0180 | 0.3575, 0.3601 | 1.5562, 1.5599 |
| ff_cold | 60.92 | 169.86 | 264.85 | 1.0204 | 0.3587, 0.3606 | 1.5592, 1.5598 |
| ss_cold | 98.26 | 274.27 | 427.27 | 1.0189 | 0.3583, 0.3600 | 1.5579, 1.5599 |
| ff_hot | 101.34 | 280.41 | 436.30 | 1.0166 | 0.3614, 0.3607 | 1.5560, 1.5594 |

So the trip time is 1.017 to 1.020 x R1 C1 at 1000 over the five corners, and follows the
code within 0.7% (0000) and 0.25% (1111). The filter's C1 at 1000 for the other corners is
from bench lpf's 0000 and 1111 figures, C1(1000) = C1(0000) + (8/15) (C1(1111) - C1(0000)).

Not done: the pair's mismatch offset (no Monte Carlo run); EN low and the disabled currents;
the trip at the codes between; the whole deck (the replica beside the real filter, in one run).
