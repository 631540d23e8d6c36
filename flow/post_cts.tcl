# Port budgets count from the built tree's mean arrival: read the SDC again, then repair
set ::clock_tree_built 1
uplevel #0 [list source $::env(LIMOS_SDC)]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
