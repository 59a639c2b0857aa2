# Routed sequencer timed at one Liberty corner with its own extraction rules.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# CONSTRAINTS
# An unclocked register or an unconstrained port would drop out of the worst slack below.
if { ![check_setup -verbose] } {
  error "check_setup found unclocked or unconstrained timing points"
}

# WORST SLACK
# The setup figure includes recovery on rst_n and the hold figure its removal.
set figures [open $::env(FLOW_FIGURES) w]
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    error "no $delay path found"
  }
  puts $figures [format "%s = %.4f" $name [get_property [lindex $paths 0] slack]]
}
close $figures

# REPORTS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
