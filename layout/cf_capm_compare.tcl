# ============================================================================
# cf_capm_compare.tcl        Cf array SUM coupling with and without the MIM
# ============================================================================
# Run from an empty folder, as layout/cv_core.tcl is run. The nets with no
# name are the bottom plates of the three switched groups.

set dev_blocks 1
source [file join [file dirname [info script]] cv_core.tcl]
set block_labels 1

proc extract_flat {cell} {
    load $cell
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract all
    ext2spice -o $cell.spice
}

# Capacitance from SUM to every other net, in fF
proc sum_coupling {file} {
    set channel [open $file]
    array set total {}
    foreach line [split [read $channel] \n] {
        if {![string match C* $line]} {continue}
        lassign $line name a b value
        if {$a ne "SUM" && $b ne "SUM"} {continue}
        set other [expr {$a eq "SUM" ? $b : $a}]
        regexp {^([0-9.eE+-]+)([a-z]?)} $value -> number unit
        set scale [dict get {f 1.0 p 1000.0 a 0.001 "" 1e15} $unit]
        set total($other) [expr {[info exists total($other)] ? $total($other) : 0.0}]
        set total($other) [expr {$total($other) + $number * $scale}]
    }
    close $channel
    return [array get total]
}

# ----------------------------------------------------------------------------
# As drawn, then without mimcap and mimcc
# ----------------------------------------------------------------------------
build_cf_array
load cf_array
select top cell
flatten cf_drawn
flatten cf_plain
load cf_plain
select top cell
erase mimcap
erase mimcc
foreach cell {cf_drawn cf_plain} {extract_flat $cell}

array set drawn [sum_coupling cf_drawn.spice]
array set plain [sum_coupling cf_plain.spice]
puts [format "%-20s %12s %12s" "SUM to" "drawn (fF)" "no MIM (fF)"]
foreach net [lsort [array names drawn]] {
    if {![info exists plain($net)]} {set plain($net) 0.0}
    puts [format "%-20s %12.2f %12.2f" $net $drawn($net) $plain($net)]
}
quit -noprompt
