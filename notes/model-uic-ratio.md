# model: the divided phase started as 0/0

Failure: the first behavioural deck stopped at its first time point ("Timestep too small;
initial timepoint"). The transient starts with `uic`, so at t = 0 every node is 0 V, the ratio
node NR (16 + P from a B-source) included; div_phase.va's rate f / N was then 0 / 0.

Fix: the rate divides by max(N, 1) (N is 16 or more whenever it is in use), model/div_phase.va.
