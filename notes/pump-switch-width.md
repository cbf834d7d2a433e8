# pump: wider switches (T6) bend the UP-side charge slope

Blocks: cp_sw (xschem/src/cp_sw.spice), pfd's output drivers (xschem/src/pfd.spice).

T6 of the first cut's review: the 6u / 3u switches drop 65 to 90 mV at the trim top, so I_UP
falls at VT = 0.95 V at the slow corners. Bench detpump's DC deck at TRIM = 1111 (schematic,
the pfd of this change, cp_sw width scaled; worst drop below the 0.6 V value over VT 0.25 to
0.95 V, UP / DN, percent):

| corner | 1x (6u / 3u) | 2.5x (15u / 7.5u) | 4.5x (27u / 13.5u) |
|---|---|---|---|
| tt | 2.26 / 3.91 | 1.09 / 3.83 | 0.97 / 3.97 |
| ss_hot | 7.65 / 4.94 | 3.64 / 4.79 | 2.92 / 4.97 |
| ss_cold | 8.23 / 2.51 | 2.64 / 2.51 | 2.01 / 2.74 |
| ff_cold | 1.04 / 3.47 | 0.73 / 3.09 | 0.72 / 3.12 |
| ff_hot | 0.96 / 6.00 | 0.65 / 4.98 | 0.61 / 4.82 |

The UP side's drop is the switch's: 4.5x takes it from 8.2% to 2.0% at ss_cold. The DN side's
4 to 6% at ss_hot and ff_hot hardly moves with the switch: it is the sink's own headroom at
VT = 0.25 V (mirror and cascode), not fixed here.

What failed: with the switches 4.5x wider, the charge slope on the UP side rose above Icp at
every driver sizing tried (charge decks of bench detpump, gain_ratio over 20 to 100 ps of REF
leading; the DN side for comparison):

| attempt (tt unless named) | gain_ratio_up | gain_ratio_dn |
|---|---|---|
| 1x switches, first-cut drivers 4u / 2u, DN fix (notes/pump-dn-float.md) | 1.021 | 1.042 |
| 1x switches, drivers 12u / 6u | 1.048 | 1.052 |
| 4.5x, drivers 12u / 6u, UPI 4u / 2u | 1.153 | 1.079 |
| 4.5x, drivers 4u / 2u (slower edges) | 1.095 | 1.063 |
| 4.5x, drivers 4u / 2u, UPI 2u / 1u | 1.217 | 1.093 |
| 4.5x, drivers 20u / 10u, UPI 4u / 2u | 1.695 | 1.097 |
| 4.5x, drivers 16u / 8u, chain 6u / 3u | 1.125 | 1.079 |
| the same, faster reset loop, symmetric NAND (this cut) | 1.095 | 1.072 |
| this cut, ss_cold | 1.167 | 1.077 |
| 2.5x, this cut's detector, tt / ss_cold | 1.084 / 1.129 | 1.058 / 1.067 |
| 1x, this cut's detector, ss_cold | 1.081 | 1.054 |
| 4.5x VT switches, 1x DUMP switches (less coupling from UP's edge), tt / ss_cold | 1.255 / 1.275 | 1.141 / 1.135 |

Cause, as far as found: with the VT switch (gate UPB) turning on one inverter before the DUMP
switch (gate UP) turns off, UP's rising edge couples through the DUMP switch's gate into IUP
after the VT switch is already on, and IUP's ~0.2 pF (mostly the 192u cascode's drain) settles
back through the switch, whose gate drive at mid-rail is only ~0.66 V: a current above Icp for
~200 ps after the pulse's start (waveform at tt: 150 uA against 121 uA steady). The charge
slope is the current at the pulse's end, and a pulse of 20 to 100 ps of lead ends 150 to 230 ps
after its start. Wider switches couple more charge; slower gate edges spread it. (Narrowing the DUMP switches
alone made it worse, so this account is at best part of the cause.) A further
term moves each side's charge with the other side's timing (measured by splitting the switch
currents: the UP charge moves by 0.47 fC over 10 ps of DN lead where UP's width is fixed); an
ideal DUMP (VT copied onto it) did not remove it, and decoupling VPC, VNC, PG and NREF did not
either. Not yet found.

Status before the change below: the cell keeps the 4.5x switches that T6 asks for; gain_ratio_up is above the 10%
line at tt and ss_cold (bench detpump, see the README's run). Open: a VT/DUMP pair whose
coupling cancels on IUP (a dummy half-width device driven in antiphase, or UP and UPB edges
timed so both couplings land while both switches conduct), or a smaller IUP node (the
cascode's drain), then the width again.

## Later change (2026-12-21): UP-side slope back within 10% (switches kept at 4.5x)

Attempts on the UP-side slope at tt, cp_sw unchanged unless named (scratch charge decks: bench
detpump's own charge function on a scratch netlist, fitted on +-20 to 100 ps; the cell
before gave 1.125 / 1.056 there, 1.128 / 1.057 in the bench):

| attempt | gain_ratio_up | gain_ratio_dn | why |
|---|---|---|---|
| UPB's driver fed from UPI through an always-on transmission gate (UP and UPB edges together) | 1.391 | 1.072 | both PMOS switches are off while their gates pass mid-rail (IUP ~0.66 V): IUP floats and charges, and the stored charge reaches VT within the fit's window |
| DUMP switch 36u (cp_sw), VT switch 27u | 1.172 | 1.054 | more gate coupling into IUP |
| UP's driver PMOS 8u (slower DUMP turn-off) | 1.129 | 1.059 | no effect |
| UPJ 3u / 1.5u (UP later and slower) | 1.166 | 1.053 | worse |
| UPB's driver NMOS 4u (slower VT turn-on) | 1.094 | 1.057 | better |

Waveform of the cell before at tt (REF leading by 400 ps): after UPB falls, IUP dips 50 mV,
UP's rise then lifts it 70 mV, and it settles back to its steady 0.665 V with ~60 to 100 ps
(the VT switch at ~65 mV drop, 128 uA, is ~500 Ohm at mid-rail, on IUP's ~0.2 pF): the
current into VT is 173, 145, 131, 125 uA at 250 to 400 ps after REF against 121 uA steady,
which is where a 20 to 100 ps lead's pulse ends. DUMP sits 8 mV below VT in this deck.

The detector's reset-loop changes for the blind time (notes/pfd-blind.md) moved the slope as
much as the drivers did: with them, at ss_cold, 1.082 / 1.019 (delayed clear and 2u NAND
pull-ups only) and 1.053 / 1.010 (with UPB's driver NMOS at 4u). Which of those changes moves
the slope, and how, was not isolated: the output stages and the pump are the same, so the
reset's timing at the pulse's end is the suspect, not a finding.

This cut (bench detpump, schematic; pfd of notes/pfd-blind.md, UPB's driver 10u / 4u, cp_sw
unchanged at 4.5x), gain_ratio_up / gain_ratio_dn: tt 1.020 / 1.030, ss_hot 1.024 / 1.037,
ff_cold 1.002 / 1.009, ss_cold 1.046 / 1.013, ff_hot 0.994 / 1.040 (5 ps slopes 76 to 219 uA
against Icp 84 to 196 uA); iup_top_min_pct 0.97, 2.92, 0.72, 2.01, 0.61 (unchanged: the switches
keep their 4.5x width). Hand runs `SIGNOFF_CORNER=<corner> SIGNOFF_DIR=<absolute scratch
folder> python3 bench/detpump.py`, netlists from `make netlist`.

Status: within 10% of Icp on both sides at the five corners, schematic. Not understood: why
the reset loop's timing moved the UP-side slope (above); the IUP settling described above was
not measured again with this cut.
