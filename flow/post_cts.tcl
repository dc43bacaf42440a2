# Port budgets on the built tree

# Read the design's SDC again
# The flow carries a copy written before the tree, in which every port budget counts from the
# clock's source. Read again with the tree built, they count from the registers' mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(LACUS_SDC_FILE)

# Repair timing against them
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
