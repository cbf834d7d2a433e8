# pump: the DN source floated at each DN pulse's start

Blocks: pfd (xschem/src/pfd.spice, outputs), cp_sw (xschem/src/cp_sw.spice).

Seen: bench detpump at tt (schematic, REF and DIV through the kit's sg13g2_buf_2, charge taken
by the in-simulation integrator at reltol 1e-4) gave gain_ratio_dn = 1.118 with the first
cut's outputs and switches, against 1.039 on the UP side.

Cause: UP/UPB and DN/DNB each come from one chain where one output has one inverter more than
the other. For the PMOS pair (UPB = two inverters from SU, UP = three) the VT switch (gate
UPB) turns on before the DUMP switch (gate UP) turns off: make before break at the start, and
the one-inverter gap at the pulse's end falls on the DUMP side. For the NMOS pair the first cut
took DNB (DUMP switch) from two inverters and DN (VT switch) from three, so the DUMP switch
opened one inverter before the VT switch closed: for ~40 ps at each DN pulse's start IDN
floated and the sink pulled it down; the VT switch then closed onto a node below its steady
level and the recovery current, lasting a few hundred ps, came out of VT. The charge slope is
the current at the pulse's end, so DN pulses within that recovery read 1.1 to 1.16 Icp.

Fix: DNB from four inverters (a new stage DNK after DNJ), DN from three: the DN source is
never left floating while it feeds VT, and its gap moves to the pulse's end, on the DUMP side.
The same scratch deck of the first cut's switches with this change alone gave 1.021 (UP) and
1.042 (DN) at tt (bench detpump's charge decks, netlists from xschem/src).
