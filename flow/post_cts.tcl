# Read the constraints again with the tree built, so that timing repair sees propagated clocks
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
