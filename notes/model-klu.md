# model: KLU in the ring decks failed the bench at ss_cold

Failure: with `.option klu` in model/fit.py's ring decks (and in model/budget.py's ring decks),
bench model at ss_cold stopped in its first deck: "ring_a: ngspice said: Warning: singular
matrix: check node n.xr.xs1.xra2.nr1#i2" (hand run build/work/cpu/f_ss_cold, 2026-12-21). The
same code at tt ran through with no warning (build/work/cpu/f_tt).

Cause: under KLU, the operating points at the start of the ring points' transients at ss_cold
hit a singular matrix (seven warnings in the two decks' 34 points; the internal node of an
r3_cmc resistor in a stage's varactor bias network; the message "The temperature limiting
function received NaN", which the default solver's runs print once as well, comes just before
them), and ngspice then converged by dynamic gmin stepping. The transients that followed moved
six of the 34 points' crossings, by at most 7e-5 of their time, against the default solver's,
but bench/spicelib.py's error pattern counts a singular-matrix line as a failed run.

What KLU bought: ~17% of the ring decks' CPU (ss_cold, ring_a with the shorter tail, 51.2 s with
KLU against 61.9 s without), and byte-identical crossings at tt.

Fix: no KLU in any of the bench's decks (a comment in fit.py's ring deck says why). KLU was also
tried on the detector's blind deck, vtmon, pmon, the pump's DC deck and the behavioural deck: no
gain in any of them (notes/model-cpu.md).
