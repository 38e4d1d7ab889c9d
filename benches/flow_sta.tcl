read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# slacks in ns, whatever time unit the Liberty file declares
set scale [expr {[sta::unit_scale time] / 1e-9}]
puts [format "flow_sta %s setup_ns=%.4f hold_ns=%.4f" $::env(FLOW_CORNER) \
  [expr {[sta::worst_slack -max] * $scale}] [expr {[sta::worst_slack -min] * $scale}]]
