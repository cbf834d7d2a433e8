# bias: tail references from V/R, not from the beta multiplier (design review T1)

Cause: every tail (ring, followers, CML, output buffer) mirrored the beta multiplier, whose
current goes as 1/(mu Cox RS^2): 65.5 uA at ss_cold and 108.6 uA at ss_hot against 100 uA,
while every load is rppd, so the swings moved with mobility (ring ~0.24 V at ss_cold).

Fix (xschem/src/bias.spice): the beta multiplier stays as the core and start-up and now only
biases an OTA (PMOS pair, NMOS mirror load, tail five core units). The OTA holds VQ = VMID/2 =
VDD/4 (a tap of the VMID string) across RREF (rppd, 3 kOhm) through the pass device MPR; the
IT_RING, IT_CML and IT_BUF outputs are copies of MPR into the unit diodes, so every tail is
k VQ / RREF and every swing on an rppd load is VMID times a ratio of rppd. VQ rather than
VMID: a PMOS pair at 0.3 V keeps ~0.29 V on its tail at VDD 1.14 V; at 0.6 V it has none.
EN low also pulls the three unit gates to VSS.

Found on the way (hand DC and transient runs, schematic sources, build/work/ringdiv/bias):
- With EN low the unit diodes' gates floated at 0.20 to 0.24 V and a 30-unit tail drew
  0.16 mA at ff_hot: fixed with a pull-down on each IT net (XMZR, XMZC, XMZB).
- A 4u x 2u pass device put PG at 0.28 V at ss_hot, the OTA's NMOS load in triode and
  VRF 9 mV under VQ: widened to W/L 5.
- 10u x 2u mirrors (~3 pF on PG) and a 20 uA OTA tail took ~80 ns to slew PG from VDD at
  start-up: mirrors now 2.5u x 0.5u (~0.2 pF) and the tail 100 uA. VRF still settles in
  ~20 ns from a cold start at tt because VQ follows VMID's 1 pF filter (6 kOhm, 6 ns).

Operating points (DC, tt / ss_hot / ff_cold / ss_cold / ff_hot, the cell's source, one unit
mirrored as a 30-unit tail at 0.35 V): I_ref 102 / 85 / 122 / 87 / 120 uA, following
VDD/4 and rppd's corner (the loads follow rppd the other way); the 30-unit tail 2.78 / 2.24
/ 3.37 / 2.38 / 3.09 mA (its drain at 0.35 V is near the edge of saturation, ~9% under 30
units at tt). The ring's differential swing with the bias cell in the deck is printed by
bench osc (swing_min_v, swing_max_v) at each corner it ran.
