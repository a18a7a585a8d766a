source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# openrcx writes instance names that hold a bare bracket (the clock buffers named after
# in_vector[2]) in a form that read_spef can't find, which drops their pins' parasitics.
# rename them first
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [regexp {(^|[^\\])\[} $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}

# extracted parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/timing.spef

# the kit's one interconnect description is typical, and it goes to the slow corner alone. the fast
# corner keeps only pin loads, which bounds the fastest wire for its hold check
read_spef -corner slow $::env(RESULTS_DIR)/timing.spef
set_propagated_clock [all_clocks]

check_setup -verbose
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -group_path_count 2 -fields {slew cap fanout}
}

# figures, one corner at a time
foreach corner $::env(CORNERS) {
  puts "setup_slack_ns_$corner = [format %.4f [expr {[sta::worst_slack_scene $corner max] * 1e9}]]"
  puts "hold_slack_ns_$corner = [format %.4f [expr {[sta::worst_slack_scene $corner min] * 1e9}]]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "drv_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]"
puts "antenna_nets = [check_antennas]"
