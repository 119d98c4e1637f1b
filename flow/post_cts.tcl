# Timing repair once the tree is built, with the constraints read again
set ::clock_tree_built 1
source $::env(KLOCKRING_SDC)
repair_timing_helper
detailed_placement
