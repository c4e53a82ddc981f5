# rt_trim: ORFS's POST_CTS_TCL (flow/config.mk), in place of its repair after the clock tree
# (SKIP_CTS_REPAIR_TIMING = 1). With the tree built, the SDC is read again, so that its port
# budgets count from the tree's mean clock arrival at the registers ('signoff help closing' and
# 'help timing'); then setup and hold are repaired at both corners and the cells legalised.
set ::clock_tree_built 1
source $::env(RT_TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
