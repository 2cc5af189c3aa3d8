# ============================================================================
# finish_reports.tcl       Final-report cases from the routed sequencer
# ============================================================================
# Run from the project's root after make flow:
#   PDK_ROOT=/opt/pdk openroad -no_init -exit tests/cases/flow/finish_reports.tcl
# finish_clean.rpt holds the SDC's limits. finish_dirty.rpt tightens them
# far below, so that every check has violators. The sections are written
# as in the stock flow's final report.

set results build/flow/results/sky130hd/sequencer/base
set cases   tests/cases/flow

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

proc section { out title lines } {
    set channel [open $out a]
    puts $channel "\n=========================================================================="
    puts $channel "finish $title"
    puts $channel "--------------------------------------------------------------------------"
    foreach line $lines { puts $channel $line }
    close $channel
}

proc write_case { out } {
    set channel [open $out w]
    puts $channel "Written by tests/cases/flow/finish_reports.tcl from the routed sequencer."
    close $channel
    section $out "report_check_types -max_slew -max_cap -max_fanout -violators" {}
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out
    section $out "max_slew_violation_count"   [list "max slew violation count [sta::max_slew_violation_count]"]
    section $out "max_fanout_violation_count" [list "max fanout violation count [sta::max_fanout_violation_count]"]
    section $out "max_cap_violation_count"    [list "max cap violation count [sta::max_capacitance_violation_count]"]
}

# SDC limits
write_case $cases/finish_clean.rpt

# Limits far below the design's
set_max_transition  0.3   [current_design]
set_max_capacitance 0.006 [current_design]
set_max_fanout      4     [current_design]
write_case $cases/finish_dirty.rpt
