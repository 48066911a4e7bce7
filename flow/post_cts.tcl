# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC
# read again with the tree built, so that its port delays count from the tree's mean
# arrival, then the timing repair that the stage skipped, and legal placement again.
set ::clock_tree_built 1
# SDC_FILE is unset in this stage; config.mk passes the path under its own name
read_sdc $::env(BIELT_SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
