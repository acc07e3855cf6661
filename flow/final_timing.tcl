set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)

# DESIGN AND PARASITICS
# One corner a session, so that every clock's latency comes from that corner's libraries alone.
define_corners $corner
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty -corner $corner $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CONSTRAINTS AS THE TIMER HOLDS THEM
sta::redirect_string_begin
check_setup -verbose
set issues [string trim [sta::redirect_string_end]]
if {$issues ne ""} {
  puts $issues
}

set constraints $::env(WORK_HOME)/timing_$corner.sdc
write_sdc -no_timestamp $constraints
set file [open $constraints]
foreach line [split [read $file] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    puts "derate: $line"
  }
}
close $file

# FIGURES
puts "corner = [sta::scenes]"
puts "libraries = [llength [get_libs *]]"
puts "constraint_issues = [llength [split $issues "\n"]]"
puts "setup_slack_ns = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns = [expr {[sta::worst_slack_cmd min] * 1e9}]"

report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 1
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 1
