# lpf: fixed resistors and a bottom-plate-switched C1 bank

Block: lpf (xschem/lpf.sch). Bench: bench/lpf.py (cell lpf alone, AC and DC, ~2 s).

What was wrong: R1, R3 and R_rep were three 16-tap rsil strings, each tap a transmission gate
chosen by a static 4-to-16 decoder: 264 MOS, as many PSP devices as the ring costs in the
whole-loop transient. Every tap sits between 0.25 and 0.95 V, where at ss on 1.14 V neither
half of a gate has much drive, so R1 moved with the filter's bias. Bench lpf run by hand on
the earlier cell's netlist (schematic, code 1000) measured it: R1 C1 moved by 2.6% over VT 0.25
to 0.95 V at tt and by 20.4% at ss_cold, where the code nearest 270 ns at 0.6 V (0100) was
up to 25% off over that range; at ss_hot the nearest, 0000, was up to 7.0% off.

Change: R1 (9.00 kOhm), R3 (2.00 kOhm) and R_rep are fixed rsil, w = 1u; R1 C1 is calibrated
by C1. R_rep is 8841 Ohm at tt, the value the string had at code 1000 with its gate at 0.6 V
(DC run), so Icp is unchanged: bench detpump's pump DC deck, run by hand at tt in a scratch
folder, gave I_UP 126.97 uA with the earlier cell and 126.98 uA with this one (VT 0.6 V,
schematic, the other cells as in build/netlist at the time). R1 is now the plan's 9.00 kOhm,
where the string's R1 at 1000 was 8.82 kOhm (bench lpf on the earlier cell, tt), so Icp R1 is
2.0% higher than before. C1 is 9 fixed and 30 switched 1.2 pF cap_cmim units:

    C1 = (9 + 2 RCODE) x 1.2 pF at tt: 10.8 pF at 0000, 30.0 pF at 1000, 46.8 pF at 1111

each of the four switched segments (2, 4, 8, 16 units) grounded through an sg13_lv_nmos at
its bottom plate, source on VSS, gate on its RCODE bit: 1.5, 3, 6 and 12 um at l = 0.13 um,
widths in proportion to the segment so each has the same pole. No decoder, no inverter:
4 MOS in the cell (264 before). C2 and C3 were trimmed so that each node's total, the rsil
ends included, is 1.00 pF at tt.

Step choice: R1 C1 spreads 0.614 x (ff_cold) to 1.638 x (ss_hot), so with 1000 at 30 pF, C1
must reach 18.3 pF and 48.8 pF. A linear 4-bit bank has its coarsest relative step at the
small end. The smallest worst case such a bank allows with 1000 at 30 pF is about 6.0%
(a 2.32 pF step), but that step leaves ff_cold's 48.8 pF at -5.3% of nominal; 2.4 pF (two
identical units, so every switched plate is one size) costs 0.3 points of the worst case and
keeps both extreme corners inside 5%. Applying bench lpf's tt table of R1 C1 per code to
every product of rsil and cmim spread from 0.614 x to 1.638 x puts the best code within 5%
except for products 1.38 to 1.40 x and 1.54 to 1.58 x, where it reaches 6.2% (near
C1 = 19 pF, where one step is 12%). That is a calculation on one run's table, not a run at
those products.

Figures, bench lpf, schematic, hand runs `SIGNOFF_CORNER=<corner> python3 bench/lpf.py`:

| corner | r1_c1_ns (1000) | r1c1_spread_pct | c1_pf_min | c1_pf_max | cal_code | cal_err_pct | seg_pole_mhz | off_return_khz |
|---|---|---|---|---|---|---|---|---|
| tt | 270.66 | 0.0002 | 10.81 | 46.79 | 8 (1000) | 0.24 | 154 | 0.027 |
| ss_hot | 443.35 | 0.0002 | 11.88 | 51.46 | 3 (0011) | 1.44 | 102 | 0.18 |
| ff_cold | 166.47 | 0.0002 | 9.74 | 42.13 | 15 (1111) | 3.92 | 204 | 0.0059 |
| ss_cold | 269.19 | 0.0002 | 11.87 | 51.43 | 8 (1000) | 0.30 | 134 | 0.00001 |
| ff_hot | 275.83 | 0.0002 | 9.75 | 42.15 | 8 (1000) | 2.16 | 150 | 6.4 |

At tt the same runs gave R1 9000 Ohm, C1 30.00 pF, C2 1.002 pF, C3 1.002 pF, R3 2000 Ohm,
R_rep 8841 Ohm: the values of bench/behav.py's lpf() and lpf_standin(). The stand-in's R_rep
was R1 (9 kOhm); it is now the cell's 8841 Ohm. R1 C1 does not move with VT because the
switches see Vgs = VDD and Vds ~ 0 whatever VT, and the kit's rsil and cap_cmim models show
almost no voltage dependence (0.0002%, the same at every corner). The switches lengthen
R1 C1 by 0.25%.

What an off switch leaves: its drain (0.73 fF/um at 0 V) in series with its segment, 16 fF
for all four; and its leakage, which holds the floating bottom plate at VSS in DC and brings
the off segments' capacitance back below 6.4 kHz at ff_hot (off_return_khz), 90 times under
the zero. An off plate follows N1 down from where it settled; a fall of more than ~0.3 V,
faster than the leak, takes it below VSS, where the switch conducts in reverse and holds it.
In lock N1 moves by a few mV a reference cycle and by tens of mV with the spread (0.5% of
2.96 GHz over Kv = 228 to 735 MHz/V; arithmetic, not a run). Not simulated: the extreme node
voltages of a 0.9-period step.

Still open: the RC calibration (rccal and its replica, which needs a copy of this bank) is
not built; the bench is not in the signoff configuration; nothing is drawn or extracted (the
bottom plates' substrate capacitance is not in the kit's cap_cmim model).
