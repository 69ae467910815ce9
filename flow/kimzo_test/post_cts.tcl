# the SDC is read again so that the port delays follow the built tree, and timing is repaired
# here because clock tree synthesis skips its own repair
set ::clock_tree_built 1
source $::env(KIMZO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
