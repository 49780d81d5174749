# Final timing at one corner

foreach name {TIMING_CORNER TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(TIMING_CORNER)

# Load the routed block
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Check the constraints
# en is asynchronous and carries no input delay, so only that one finding is accepted.
set findings [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach finding $findings {
  set message [lindex $finding 0]
  set objects [lrange $finding 1 end]
  if {[string match -nocase "*set_input_delay*" $message] && $objects eq {en}} {
    continue
  }
  puts "constraint check: $message $objects"
  error "check_setup found problems at $corner"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $::env(TIMING_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators \
  >> $::env(TIMING_REPORT)

# Print the figures
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no constrained path at $corner"
  }
}
puts [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
puts [format "corner %s max_slew %d max_cap %d max_fanout %d" $corner \
  [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
  [sta::max_fanout_violation_count]]
