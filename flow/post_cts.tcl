# the flow unsets SDC_FILE before this step, so the constraints come under a name of their own
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
