read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "tidal section setup"
report_checks -path_delay max -format slack_only -digits 3
puts "tidal section hold"
report_checks -path_delay min -format slack_only -digits 3
puts "tidal section power"
report_power
puts "tidal section area"
report_design_area

set block [ord::get_db_block]

# fill cells are physical only and not counted
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "tidal section cells"
puts "cells $cells"

set die [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
puts "tidal section die"
puts "die [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]"

puts "tidal section paths"
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
