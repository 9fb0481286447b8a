# One corner per session, so that no clock latency mixes two corners.
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

source [file join [file dirname [info script]] clock_gate_check.tcl]

# PARASITICS
# The wires of the slow corner carry the extracted R and C scaled up, those of
# the fast corner scaled down.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# REPORTS
set_cmd_units -time ns -capacitance pF
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
set die [$block getDieArea]
puts "corner $::env(FLOW_CORNER)"
puts [format "cells %d, die %.2f x %.2f um" $cells \
  [$block dbuToMicrons [$die dx]] [$block dbuToMicrons [$die dy]]]
report_design_area
check_setup -verbose
report_clock_properties
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
