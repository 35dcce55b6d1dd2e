# islquad_ctrl timing at one corner

read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# Derate every cell and net by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $::env(CTRL_CORNER)
set reports $::env(CTRL_REPORTS)

# Worst paths of each kind
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/${corner}_hold.rpt

# Cells and their area, fill aside
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set die [$block getDieArea]
set file [open $reports/${corner}_design.rpt w]
puts $file "cells $cells"
puts $file "cell_area_um2 [format %.1f [expr {$area / $units / $units}]]"
puts $file "die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $units / $units}]]"
close $file
