gds read $::env(FLOW_GDS)
if {[lsearch [cellname list allcells] sar_logic] < 0} {
  puts "flow_drc no sar_logic in $::env(FLOW_GDS)"
  quit -noprompt
}
load sar_logic
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "flow_drc why [drc listall why]"
puts "flow_drc cells=[llength [cellname list children sar_logic]] errors=[drc list count total]"
quit -noprompt
