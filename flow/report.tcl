# Timing, size and routing of the finished slice at one corner, with that corner's libraries alone.
# Environment: RESULTS (the flow's results folder), SDC, LIBS (Liberty files of the corner).

foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# TIMING
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -violators

# ANALOG LANE PINS
foreach {name direction} {rx_data from tx_data to} {
  foreach {check delay} {setup max hold min} {
    set slacks [lmap path [find_timing_paths -$direction [get_ports $name*] -path_delay $delay -group_path_count 1] {
      $path slack
    }]
    if {[llength $slacks] == 0} {
      puts "pin slack $name $check none"
    } else {
      puts "pin slack $name $check [sta::format_time [tcl::mathfunc::min {*}$slacks] 4]"
    }
  }
}

# SIZE
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP BLOCK}} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"
puts "core_area_um2 = [format %.1f $core_area]"
