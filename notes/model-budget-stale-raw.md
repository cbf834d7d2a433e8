# budget: a .noise deck wrote the wrong plot, and an earlier run's file could be read

Failure: the stage noise deck (two `op` analyses, then `noise`, `setplot noise1`, `write`)
said "no such plot named noise1": after the two operating points the noise plots took other
names, so `write` saved whatever plot was current; the files of an earlier run of the same
work folder were still there with the same names.

Cause: ngspice numbers plots of a kind in order; `setplot noise1` names a plot that exists
only when no earlier noise plot is left. Reading files by name from a reused folder would
have taken the older run's data without a word.

Fix: `destroy all` before each `noise`, so its plots are noise1 and noise2; every deck's
outputs are deleted before the run and must exist after it (run_deck in model/budget.py);
any ngspice error line stops the run (bench/spicelib.py).
