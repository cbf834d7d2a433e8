# vtmon: the SR latch's load made HI and CHI remember the last decision

Block: vtmon (xschem/vtmon.sch). Bench: bench/monitors.py (`vtmon_thresholds`).

What happened: with the taps held (vtmon-kickback.md), HI and CHI still read 10 to 17 mV high
on a rising sweep (hand runs at tt and ss_cold). A rising and a falling staircase of VT over
0.80 to 0.86 V in 4 mV steps (hand run at tt) put HI's change at 0.846 V rising and 0.814 V
falling: 32 mV of hysteresis around a centre within 1 mV of the tap. CLO and LO showed none.

Cause: HI and CHI's StrongARM outputs (reset to VDD) drove a NAND SR latch directly. The NMOS
of the NAND on each output is on during reset, and its channel sits at the potential of the
node below it, which is VSS or floating according to what the latch holds; so each output's
capacitance depended on the last decision, slowing the output that had lost last time. The
PMOS comparators' NOR latch has its PMOS on the outputs, whose channel sits at VDD whatever
the latch holds, so it did not show this.

Fix, in two steps: putting the NMOS driven from the StrongARM next to VSS removed most of it
(HI changed at 0.829 to 0.832 V both ways, but read 0/1 alternately over 2 to 5 mV near the
threshold: hand runs at tt); an inverter between each output and the latch (MHIA, MHIB, MKIA,
MKIB, minimum size) removed the rest: in reset each inverter's output is 0 whatever the latch
holds, so the StrongARM sees the same load every cycle. The PMOS comparators kept their NOR
latch on the outputs until bench monitors at ff_cold found CLO reading 0/1 alternately over
6 mV near its threshold (the NOR's NMOS turns on as the output rises, with its drain at what
the latch holds); they now have the same inverters (MGIA, MGIB, MLIA, MLIB) and a NAND latch.

Figures after both (and after the input filters of vtmon-vt-kick.md), bench monitors,
schematic, hand runs `SIGNOFF_CORNER=<corner> python3 bench/monitors.py` (2026-12-21; one
clock pulse a level, fine steps of 2 mV, so "0" means within 1 mV): every threshold lands on
its ladder level and no comparator shows a hysteresis of a step or more:

| corner | HI V | CHI V | CLO V | LO V | offsets mV | hysteresis mV |
|---|---|---|---|---|---|---|
| tt | 0.8300 | 0.7500 | 0.4500 | 0.3700 | 0 0 0 0 | 0 0 0 0 |
| ss_hot | 0.7885 | 0.7125 | 0.4275 | 0.3515 | 0 0 0 0 | 0 0 0 0 |
| ff_cold | 0.8715 | 0.7875 | 0.4725 | 0.3885 | 0 0 0 0 | 0 0 0 0 |
| ss_cold | 0.7885 | 0.7125 | 0.4275 | 0.3515 | 0 0 0 0 | 0 0 0 0 |
| ff_hot | 0.8715 | 0.7875 | 0.4725 | 0.3885 | 0 0 0 0 | 0 0 0 0 |

The thresholds scale with VDD (the ladder is on it): 0.83 V at 1.2 V is 0.7885 V at 1.14 V.
Not simulated: device mismatch (no Monte Carlo), so the offsets above are systematic only.
