# div: where p_latch loads the word

Cause: the design review (R6) puts the load at the trailing edge of cell 1's modulus pulse.
In this cell P is gated by the cell's own modulus pulse (L4: Q4 = MO and P), and the cells
close their P windows in the order 1, 2, 3, 4, each at its own MO's falling edge; cell 4
closes up to ~11 input periods after cell 1. A load after cell 1 closes reaches cells 2 to 4
in the same cycle: mixed words. And with DIV anywhere else than the load edge, a word written
from DIV + 0.2 ns to DIV + 3 ns lands before or after the load depending on the delay.
Fix: p_latch loads on the rising edge of cell 4's MO (the start of the end-of-cycle ripple:
all cells have closed on the previous word, none opens for >= 2 input periods) and DIV is
that same MO. The word loaded at DIV edge k sets the period from edge k to k + 1.
Run: the latch-level logic model of the chain (unit-delay, build/work/div/vsim4.py, random
words with the write delayed 0 to 3 clock periods after DIV): 368 periods, 0 errors. Not yet
shown on transistors at every delay: see notes/div-status.md.

Later change (notes/div-cml-p0.md): the CML cells 1 and 2 now take their modulus one of their
clock periods later than in Vaucher's order, so they sample P0 and P1 later still after the
load; the order of the windows (1, 2, 3, 4 closing on the previous word before the load) is
unchanged. Bench: bench/div.py at tt, 0.2 to 3 ns (notes/div-status.md).
