# After the clock tree (flow/config.mk, POST_CTS_TCL): read the SDC again with the tree built
# (clocks propagated, so that the port budgets count the tree), then repair setup at the slow
# corner and hold at the fast one, and legalise. The repair stops after 300 iterations (a
# count, for the bench's CPU): where it stalls it gains nothing in the iterations after.
set ::clock_tree_built 1
read_sdc $::env(SCULPT_SDC)
estimate_parasitics -placement
repair_timing_helper -max_iterations 300
detailed_placement
check_placement -verbose
