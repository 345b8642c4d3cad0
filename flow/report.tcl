# Hodra sequencer sign-off timing and power

set results $::env(SEQ_RESULTS)
set reports $::env(SEQ_REPORTS)
set kit_lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set input_activity 0.01

# Load the routed block at three corners
define_corners slow fast tt
read_liberty -corner slow $kit_lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_liberty -corner tt $kit_lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(SEQ_ROOT)/flow/constraint.sdc

# Write slack at each timing corner
set out [open $reports/hodra_timing.rpt w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $out "corner $corner setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $out "corner $corner hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $out

# Keep the worst paths for reading
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded > $reports/hodra_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded > $reports/hodra_hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/hodra_electrical.rpt
check_setup -verbose > $reports/hodra_check_setup.rpt

# Write power at tt
# Every input but the clock is set to 0.01 transitions a clock cycle. The mode pins change
# at most once a window of 252 or 508 cycles, and rst_n once, so this bounds them from above.
set_power_activity -input -activity $input_activity
report_power -scene tt > $reports/hodra_power_tt.rpt

# Write cell count and area
set cells 0
set cell_area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set out [open $reports/hodra_area.rpt w]
puts $out "cells $cells"
puts $out "cell_area_um2 [format %.2f $cell_area]"
puts $out "core_area_um2 [format %.2f $core_area]"
close $out
