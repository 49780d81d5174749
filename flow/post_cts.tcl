# Repair against the built tree

# Read the SDC again so that port delays count from the mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(PRANULL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
