# Hodra sequencer retiming after the clock tree

# Reload the ports against the built tree
set ::clock_tree_built 1
source $::env(HODRA_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
