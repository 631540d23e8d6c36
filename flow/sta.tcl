# Sign-off timing of the routed logic at one corner: its Liberty, its parasitics, the SDC
foreach name {LIMOS_LIB LIMOS_ODB LIMOS_SPEF LIMOS_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    error "sta.tcl: $name is not set or names no file"
  }
}
read_liberty $::env(LIMOS_LIB)
read_db $::env(LIMOS_ODB)
read_spef $::env(LIMOS_SPEF)

set ::clock_tree_built 1
source $::env(LIMOS_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4 -group_path_count 3
report_checks -path_delay min -fields {slew cap fanout} -digits 4 -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Unconstrained endpoints would give an infinite slack, which the script refuses
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
set core [$block getCoreArea]
set um [expr {double([$block getDbUnitsPerMicron])}]
set area [expr {[$core dx] / $um * [$core dy] / $um}]

puts "LIMOS_FIGURE setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "LIMOS_FIGURE hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "LIMOS_FIGURE cells $cells"
puts [format "LIMOS_FIGURE core_area_um2 %.1f" $area]
