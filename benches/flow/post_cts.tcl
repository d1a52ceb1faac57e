# the stock flow drops SDC_FILE before this step, so the constraints come under a name of
# their own and are read again with the tree built, which puts the port budgets on it
set ::clock_tree_built 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
