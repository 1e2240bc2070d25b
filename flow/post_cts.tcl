# ORFS post-CTS hook (SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with the tree built,
# then timing is repaired at both corners and the result legalised.
set ::clock_tree_built 1
read_sdc $::env(NG_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
source $::env(NG_ROOT)/flow/pad_conb.tcl
detailed_placement
check_placement -verbose
