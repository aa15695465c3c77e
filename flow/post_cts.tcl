# PORT BUDGETS ON THE BUILT TREE
# The SDC is read again so that its port delays count from the tree's mean clock arrival.
set ::clock_tree_built 1
source $::env(KAMRAIL_SDC)

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
