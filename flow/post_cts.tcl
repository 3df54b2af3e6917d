# Repair against the SDC with the built tree, because the stock flow's SDC_FILE is gone at this step
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
repair_timing_helper
detailed_placement
