# ============================================================================
# pin_caps.tcl             Input capacitance of the routed sequencer's pins
# ============================================================================
# Run as `openroad -no_init -exit flow/pin_caps.tcl` from the project's root
# after make flow, with FLOW_LIBERTY set. Each port's net takes its pin
# capacitance from the Liberty file and its wire capacitance from the
# flow's SPEF.

set results build/flow/results/sky130hd/sequencer/base

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# One line a port
foreach port [lsort [lmap object [all_inputs] {get_full_name $object}]] {
    sta::redirect_string_begin
    report_net -digits 4 $port
    set text [sta::redirect_string_end]
    set figures {}
    foreach kind {Pin Wire Total} {
        set number {[0-9.]+(?:e[+-]?[0-9]+)?}
        if {![regexp "$kind capacitance: ($number)(?:-($number))?" $text -> low high]} {
            puts "pin_caps: no $kind capacitance for $port"
            exit 1
        }
        if {$high eq ""} { set high $low }
        lappend figures [format "%.1f" [expr {1000.0 * $high}]]
    }
    set cells [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
    puts [format "pin %-6s pin_ff %5s wire_ff %5s total_ff %5s cells %s" $port {*}$figures [join $cells ,]]
}
