# final database at one corner
read_db $::env(FINAL_ODB)
read_liberty $::env(FINAL_LIB)
report_units

# final checks
if {$::env(FINAL_CHECKS)} {
  drt::check_drc -output_file $::env(FINAL_DRC_REPORT)
  check_antennas -report_file $::env(FINAL_ANTENNA_REPORT)
}

# The flow's extraction rules have one corner, so they are scaled to the RC corner that goes with
# the cell corner (max RC at slow, min RC at fast).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FINAL_RCX_RULES)
set factor $::env(FINAL_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(FINAL_SPEF)
read_spef $::env(FINAL_SPEF)

# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area

set cells 0
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_SPACER"} { incr fill } else { incr cells }
}
puts "instances $cells fill $fill"

report_clock_skew
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
