# pump: bench detpump's charge per cycle moved with the simulator's step

Block: bench detpump (bench/detpump.py), charge decks.

Seen (tt, scratch decks of the first cut, 12 cycles at offsets 0 and +-10 ps, four of each):
the net charge per cycle was read as the trapezoid of i(VT) over the saved points, with
ngspice's default reltol (1e-3) and steps of at most 20 ps. Repeated identical cycles agreed
to 0.003 fC, yet the slope between neighbouring offsets depended on the step settings:

| settings | slope 0 to +10 ps (fC) | slope -10 to 0 ps (fC) | CPU s |
|---|---|---|---|
| reltol 1e-3, max step 20 ps | 1.62 | 1.40 | 40 |
| reltol 1e-3, max step 100 ps | 1.21 | 1.63 | 17 |
| reltol 1e-3, max step 300 ps | 1.21 | 1.62 | 11 |
| reltol 1e-4, max step 50 ps | 1.49 | 1.52 | 30 |
| reltol 1e-4, max step 20 ps | 1.48 | 1.51 | 49 |

Cause: the default tolerance lets the step pattern around each edge set the charge to within
~0.4 fC, which is 0.3 Icp on a 10 ps interval; repeating a cycle repeats the same steps, so
the spread of repeated cycles does not show it.

Fix: reltol 1e-4 and steps of at most 50 ps (converged within 0.02 fC a 10 ps interval against
20 ps), and the source's current integrated inside the simulation (a current-controlled
source into a 1 pF capacitor) so that each step is summed by the simulator's own method. The
charge noise the bench prints comes from four cycles identical but for their place in time
(moved by 0 to 17 ps), so the steps fall differently on each; the dead zone is refused
(bench error) unless that spread is below a quarter of Icp times the 5 ps grid.

Cost: about 1.7 s CPU a cycle at tt (~190 MOS). With reltol 1e-4 and steps of at most 100 or
200 ps the repeated cycles spread by 0.6 to 0.8 fC (scratch decks): not used.
