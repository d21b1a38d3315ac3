# LIBERTY
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED DATABASE
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(RESULTS_DIR)/5_route.sdc
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_route_report.spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
# A renamed port leaves its paths untimed, which must fail here rather than show as slack.
if {![check_setup -verbose]} {
  error "report: the SDC leaves paths unconstrained or unclocked"
}

# AREA AND CELLS
set cells 0
set cell_area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [string match "*fill*" [$master getName]]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $unit / $unit}]
set cell_area [expr {$cell_area / $unit / $unit}]

# REPORTS
report_design_area
report_cell_usage
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# FIGURES
# Slacks are read as the stock flow's final report reads them: OpenSTA in OpenROAD on the routed
# database, with the slow and fast Liberty loaded as two corners, the SDC as the flow last wrote it
# (derates included), propagated clocks and OpenRCX parasitics of the routed wires. A corner without
# a timed path reports an infinite slack, which must not pass as a figure.
set slacks {}
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side -corner $corner]
    if {abs($slack) > 1e6} {
      error "report: no $check path is timed at the $corner corner"
    }
    lappend slacks [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}

set figures [open $::env(REPORTS_DIR)/calibration_figures.txt w]
puts $figures [join $slacks \n]
puts $figures "cells = $cells"
puts $figures [format "cell_area_um2 = %.1f" $cell_area]
puts $figures [format "die_area_um2 = %.1f" $die_area]
close $figures
