# timing repair once the tree is built
set ::clock_tree_built 1
read_sdc $::env(CALIB_SDC)
repair_timing_helper
detailed_placement
