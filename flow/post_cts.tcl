# port budgets against the built tree, then the repair that SKIP_CTS_REPAIR_TIMING left out
set ::clock_tree_built 1
read_sdc $::env(SAR_CAL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
