read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# an sdc that constrains nothing leaves an infinite slack, which must not pass
foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-6} {
    error "no constrained $name path"
  }
  puts "${name}_figure [sta::format_time $slack 4]"
}

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "area_figure [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"

set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP" || [$master getType] eq "CORE_SPACER"} continue
  incr cells
}
puts "cells_figure $cells"
