# The stock repair after the tree runs on the SDC of the placement, whose
# port budgets count from the clock pin. Read the SDC again now that the tree
# exists, so that the budgets count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(VEEDAZ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
