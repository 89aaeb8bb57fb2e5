# one corner a session, so no clock latency mixes corners
# the platform has one set of extraction rules, so both corners read the same spef
read_db $env(ODB)
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

puts "corner $env(CORNER)"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators

set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] && [[$instance getMaster] getType] != "CORE_WELLTAP" } {
    incr cells
  }
}
set micron [$block getDefUnits]

puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "cells $cells"
puts "die_um [expr double([$die dx]) / $micron] [expr double([$die dy]) / $micron]"
puts "end corner $env(CORNER)"
