# Port budgets count from the built tree, so the constraints are read again once it stands.
# The flow has dropped SDC_FILE by now, hence the path under a name of its own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
