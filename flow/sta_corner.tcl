# One Liberty corner alone, after the flow (flow/run.sh runs it once for each corner): the routed
# design (6_final.odb) with its extracted parasitics (6_final.spef) and the constraints read afresh
# with the tree built, so that the port budgets count from this corner's mean clock arrival. It
# writes the worst setup and hold slack (recovery and removal included), the cell count and their
# area (every instance but the fillers) to RX_REPORT, and the worst paths to its log. The flow's
# own session loads both corners at once, where a divided clock's latency mixes them (the slow
# corner's up to the divider at the fast one too, 'signoff help closing'): its figures for the
# word clock's ports are not any one corner's.
#   RX_CORNER=slow RX_LIB=... RX_RESULTS=... RX_SDC=... RX_REPORT=... openroad -exit flow/sta_corner.tcl
read_liberty $::env(RX_LIB)
read_db $::env(RX_RESULTS)/6_final.odb
read_spef $::env(RX_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(RX_SDC)

set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [$block dbuToMicrons [$master getWidth]] * [$block dbuToMicrons [$master getHeight]]}]
}
set out [open $::env(RX_REPORT) w]
puts $out "# rx_core after routing at the $::env(RX_CORNER) corner alone: worst slack (ns), cells, area (um^2)"
puts $out "setup [format %.4f [sta::worst_slack -max]]"
puts $out "hold [format %.4f [sta::worst_slack -min]]"
puts $out "cells $cells"
puts $out "area_um2 [format %.1f $area]"
close $out
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
