# ring: drift over temperature is about six times the plan's (open)

Symptom: bench osc's drift deck (band 6, VT 0.6 V, the corner's process and supplies, the
bias cell in the deck, -40 and 125 C) gives drift_pct = (f(125 C) - f(-40 C)) / f at the
corner's temperature of -9.12% at tt (3.0546 to 2.7851 GHz) and -8.54% at ff_cold (3.6794
to 3.3652 GHz) (hand runs of bench/osc.py, schematic, 2026-12-21). The plan (design review
R7 and its margin note) asks for drift at fixed band and VT within ~1.5%, estimated 1.7 to
2.5% with V/R tails, so that a part locked cold stays inside the pump's window as it warms.

Not analysed yet. Candidates, none probed: the varactors' C-V step moves with their
threshold (~1 mV/K, 0.16 V over 165 K, x Kv ~500 MHz/V = ~80 MHz, 2.7%); the HBTs' delay
and the stage's RC with rppd's own TC; the tail current VQ / RREF with rppd's TC, which
holds the swing but not the stage's gm.

Next: split the drift by source with the drift deck (the bias block at a fixed temperature
through its own instance temperature, the varactors alone), then a deliberate TC in the
tail (the plan's fallback) or a band choice with that margin.
