# Routed logic slack and checks

# load the routed block at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
# The flow extracts one RC corner, which both Liberty corners share.
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# count what no constraint covers
puts [format "constraint_problems %d" [expr {![check_setup -verbose]}]]

# print worst slack at each corner
# OpenSTA gives a huge slack where no path is timed, and the bench refuses it.
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}

# count electrical and antenna violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "electrical_violations %d" [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
puts [format "antenna_nets %d" [check_antennas]]

# count cells and core area
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller] && [$master getType] ne "CORE_SPACER"} {
    incr cells
  }
}
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
puts [format "cell_count %d" $cells]
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
puts "report finished"
