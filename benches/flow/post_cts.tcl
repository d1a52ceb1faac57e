# The stock flow drops SDC_FILE before this step, and pre_cts.tcl took the clocks away, so the
# constraints come under a name of their own and are read again here with the clocks propagated
# through the gates, which puts the port budgets on the placed cells.
set ::clocks_propagated 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
