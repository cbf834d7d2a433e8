# bench detector: "timestep too small" on the extracted detector

Seen: bench detector's transient (`tran 1p T 0 10p`, trap, reltol 1e-4) stopped at tt on the
extracted detector with "Timestep too small; time = 8.9975e-08 ... trouble with node
vdump#branch", on the rising edge of the DIV source 25 ps before REF's; the schematic ran
through. With gear it stopped on the same kind of edge later (1.09985e-07); a 10 ohm series
resistor on the held VT and DUMP only moved the named node (vdl0#branch, then vdd#branch),
as did abstol/vntol, gmin/rshunt and xmu. The schematic with only the extracted capacitors to
ground ran through; with the extracted coupling capacitors of 0.1 fF and up it stopped at the
same time point: the coupling capacitors with a forced maximum step are what it cannot pass.

Fix: no maximum step (`tran 5p T`): ngspice's own step control at reltol 1e-4 runs the same
extracted deck through, with trap. The bench checks its own accuracy in every run
(width_noise_ps: identical cycles moved in time must agree within 1.25 ps, or the dead zone is
undecided and the bench fails): 0.000 ps on the schematic, 0.447 ps and 0 ps on the two
extracted drawings at tt.
