# ============================================================================
# timing.tcl               Slack of the routed sequencer at one corner
# ============================================================================
# Run as `openroad -exit flow/timing.tcl` with FLOW_ODB, FLOW_SPEF,
# FLOW_SDC, FLOW_LIBERTY and FLOW_CORNER set.

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "timing: $name is unset or names no file"
        exit 1
    }
}
if {![info exists ::env(FLOW_CORNER)]} {
    puts "timing: FLOW_CORNER is unset"
    exit 1
}

# Design
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(FLOW_SPEF)

# Figures
# The constraint and parasitic reports go first in the log. Unannotated
# drivers there are cell outputs with no load, such as unused half-adder sums.
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts [format "corner %s setup_slack_ns %s" $::env(FLOW_CORNER) [sta::format_time [sta::worst_slack_cmd max] 4]]
puts [format "corner %s hold_slack_ns %s"  $::env(FLOW_CORNER) [sta::format_time [sta::worst_slack_cmd min] 4]]
