# ============================================================================
# cv_core.tcl                C-V converter core layout, Magic batch
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# W is the total width as in the schematics, and every finger has W/nf, so
# that a size change in a schematic is one edit of this table.

#   block     name    model             W      L      nf
set sizes {
    ota       MPB     pfet_01v8         8      2      4
    ota       MPN     pfet_01v8         8      2      4
    ota       MNB     nfet_01v8         2      4      1
    ota       SWBP    pfet_01v8         1      0.15   1
    ota       SWBN    nfet_01v8         1      0.15   1
    ota       MPCS    pfet_01v8         4      2      2
    ota       MNCB    nfet_01v8         2      1      1
    ota       MNCA    nfet_01v8         1      16     1
    ota       MNCS    nfet_01v8         1      4      1
    ota       MPCB    pfet_01v8         4      1      1
    ota       MPCA    pfet_01v8         1      4      1
    ota       MNT     nfet_01v8         20     4      10
    ota       MN1     nfet_01v8_lvt     120    2      12
    ota       MN2     nfet_01v8_lvt     120    2      12
    ota       MPSL    pfet_01v8         48     2      24
    ota       MPSR    pfet_01v8         48     2      24
    ota       MPCL    pfet_01v8         8      1      2
    ota       MPCR    pfet_01v8         8      1      2
    ota       MNCL    nfet_01v8         4      1      1
    ota       MNCR    nfet_01v8         4      1      1
    ota       MNML    nfet_01v8         2      16     1
    ota       MNMR    nfet_01v8         2      16     1
    ota       MPFR    pfet_01v8_lvt     8      0.5    2
    ota       MNFR    nfet_01v8_lvt     2      0.5    1
    ota       MPD1    pfet_01v8_lvt     1      0.5    1
    ota       MPD2    pfet_01v8_lvt     8      0.5    2
    ota       MNTS    nfet_01v8         1.2    4      1
    ota       MPTS    pfet_01v8         4.8    2      2
    ota       MND2    nfet_01v8_lvt     2      0.5    1
    ota       MND1    nfet_01v8_lvt     1      0.5    1
    ota       MPS     pfet_01v8         8      0.5    1
    ota       MPO     pfet_01v8_lvt     6      0.5    3
    ota       MNO     nfet_01v8_lvt     6      0.5    3
    ota       SWO     nfet_01v8         2      0.15   1
    ota       SWG     nfet_01v8         1      0.15   1
    cf_array  MN1O    nfet_01v8_lvt     4      0.35   2
    cf_array  MP1O    pfet_01v8_lvt     8      0.35   4
    cf_array  MN1R    nfet_01v8_lvt     4      0.35   2
    cf_array  MP1R    pfet_01v8_lvt     8      0.35   4
    cf_array  MN2O    nfet_01v8_lvt     4      0.35   2
    cf_array  MP2O    pfet_01v8_lvt     8      0.35   4
    cf_array  MN2R    nfet_01v8_lvt     4      0.35   2
    cf_array  MP2R    pfet_01v8_lvt     8      0.35   4
    cf_array  MN3O    nfet_01v8_lvt     4      0.35   2
    cf_array  MP3O    pfet_01v8_lvt     8      0.35   4
    cf_array  MN3R    nfet_01v8_lvt     4      0.35   2
    cf_array  MP3R    pfet_01v8_lvt     8      0.35   4
    tswitch   MN1     nfet_01v8_lvt     6      0.35   6
    tswitch   MP1     pfet_01v8_lvt     12     0.35   6
    tswitch   MN2     nfet_01v8_lvt     3      0.35   3
    tswitch   MP2     pfet_01v8_lvt     6      0.35   3
    tswitch   MN3     nfet_01v8_lvt     0.42   0.35   1
    tswitch   MP3     pfet_01v8_lvt     0.84   0.35   1
}

# MIM units and resistors (um)
#   name            value
set passives {
    ota_cap_side    35.2
    miller_units    10
    load_units      6
    cf_cap_side     11.03
    mim_contact     1.0
    cf_groups       4
    cf_units        16
    filter_w        0.35
    filter_l        2000
    filter_pieces   32
    zero_w          1
    zero_l          85
}

foreach {block name model width length fingers} $sizes {
    set size($block,$name) [list $model $width $length $fingers]
}
foreach {name value} $passives {
    set $name $value
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
# Coordinates are in um and are rounded to the 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A block pin is kept, so that the level above can reach it from below. Only
# the top cell gets labels, because a block label such as EN would name a
# different net in the flattened core.
set block_labels 0

proc port {name layer x y} {
    set ::pins($::current,$name) [list $x $y $layer]
    if {$::current ne "cv_core" && !$::block_labels} {return}
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um \
        [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# Vias are centred on (x, y). The lower metal is stretched along y and the
# upper one along x, to suit vertical m1 and m3 and horizontal m2 and m4.

proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y from to} {
    set order {m1 m2 m3 m4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via[expr {$i + 1}] $x $y
    }
}

# Wires: m1 and m3 run vertically, m2 and m4 horizontally, by convention
proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Horizontal tap strip with its contact row centred on y. With metal, the
# strip also carries mcon and m1 over its whole length.
proc tap {kind x1 x2 y {metal 0}} {
    if {$kind eq "p"} {lassign {psd psc} diffusion contact} else {lassign {nsd nsc} diffusion contact}
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    if {$metal} {
        rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
        rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }
}

# Device cells are drawn on first use, which may happen while a block is
# being drawn, so the block is loaded again afterwards.
proc open_cell {cell} {
    set ::current $cell
    load $cell -silent
}

proc back {} {
    if {[info exists ::current]} {load $::current -silent}
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each device is drawn by the PDK's generator into its own cell, with its
# gate contacts on top only, so that the source and drain strips can leave
# downwards on m1. Pin places are read back from the saved cell, because the
# generator shifts the device by an amount that depends on its type.

# Rectangles of a saved cell by layer, in um (lambda is 10 nm, divided by
# the file's magscale)
proc read_rects {cell} {
    set file [open $cell.mag]
    set rects {}
    set layer ""
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[lindex $line 0] eq "rect"} {
            lappend rects [list $layer {*}[lmap value [lrange $line 1 4] {expr {$value * $unit}}]]
        }
    }
    close $file
    return $rects
}

proc mos_cell {model finger length fingers} {
    global geometry
    set cell [string map {. p} "${model}_w${finger}_l${length}_f${fingers}"]
    if {[info exists geometry($cell,model)]} {return $cell}
    load $cell -silent
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $finger l $length nf $fingers guard 0 topc 1 botc 0]]
    save $cell
    back

    set columns {}
    set pads {}
    set xmin 1e9; set xmax -1e9; set ymin 1e9; set ymax -1e9
    foreach item [read_rects $cell] {
        lassign $item layer x1 y1 x2 y2
        switch -- $layer {
            ndiffc - pdiffc {lappend columns [list [expr {($x1 + $x2) / 2}] $y1 $y2]}
            polycont {lappend pads [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $x2]}
        }
        if {$layer in {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt}} {
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
        }
    }
    set geometry($cell,model)   $model
    set geometry($cell,columns) [lsort -real -index 0 $columns]
    set geometry($cell,pads)    [lsort -real -index 0 $pads]
    set geometry($cell,diff)    [list $xmin $ymin $xmax $ymax]
    return $cell
}

# Cell of one device of the size table, or of one of the units that it is
# split into for matching
proc device {block name {units 1}} {
    lassign $::size($block,$name) model width length fingers
    if {$fingers % $units} {error "$block $name: $fingers fingers do not split into $units units"}
    return [mos_cell $model [expr {double($width) / $fingers}] $length [expr {$fingers / $units}]]
}

# Dummy of one finger beside a device of the table
proc dummy {block name} {
    lassign $::size($block,$name) model width length fingers
    return [mos_cell $model [expr {double($width) / $fingers}] $length 1]
}

proc res_cell {cell model width length} {
    global geometry
    if {[info exists geometry($cell,model)]} {return $cell}
    load $cell -silent
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $width l $length nx 1 guard 0]]
    save $cell
    back
    set ends {}
    foreach item [read_rects $cell] {
        lassign $item layer x1 y1 x2 y2
        if {$layer eq "viali"} {lappend ends [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]}
    }
    set geometry($cell,model) $model
    set geometry($cell,ends)  [lsort -real -index 1 $ends]
    return $cell
}

# The top plate contact is drawn as a strip about 1 um wide down the middle
# of the unit rather than over all of it. Magic counts m4 over a MIM as m4 to
# m3 overlap capacitance, which the MIM plate in fact screens; over the
# whole unit that adds 5 % to every MIM value in the extracted netlist.
proc cap_cell {cell side} {
    global geometry
    if {[info exists geometry($cell,model)]} {return $cell}
    load $cell -silent
    set coverage [expr {100.0 * $::mim_contact / ($side - 0.4)}]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $side l $side ccov $coverage]]
    save $cell
    back
    set xmin 1e9; set xmax -1e9; set ymin 1e9; set ymax -1e9
    foreach item [read_rects $cell] {
        lassign $item layer x1 y1 x2 y2
        if {$layer eq "metal3"} {
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
        }
        if {$layer eq "mimcapcontact"} {set geometry($cell,top) [list $x1 $y1 $x2 $y2]}
        if {$layer eq "via3"} {set geometry($cell,bottom) [list $x1 $y1 $x2 $y2]}
    }
    set geometry($cell,model) cap
    set geometry($cell,plate) [list $xmin $ymin $xmax $ymax]
    return $cell
}

# ----------------------------------------------------------------------------
# Placement and device pins
# ----------------------------------------------------------------------------
# A MOS instance is placed by the lower left corner of its diffusion, and
# its pins are kept in block coordinates under its instance name.

proc place_mos {inst cell x y} {
    global geometry pin
    lassign $geometry($cell,diff) xmin ymin xmax ymax
    set dx [grid [expr {$x - $xmin}]]
    set dy [grid [expr {$y - $ymin}]]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $cell child 0 0
    identify $inst
    set pin($inst,columns) [lmap column $geometry($cell,columns) {
        lassign $column cx y1 y2
        list [expr {$cx + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]
    }]
    set pin($inst,pads) [lmap pad $geometry($cell,pads) {
        lassign $pad px py x1 x2
        list [expr {$px + $dx}] [expr {$py + $dy}] [expr {$x1 + $dx}] [expr {$x2 + $dx}]
    }]
    return [expr {$xmax + $dx}]
}

# Places a row of MOS instances from x, diffusion bottoms on y, with gap
# between diffusions. Returns the right end of the row.
proc place_row {x y gap instances} {
    foreach {inst cell} $instances {
        set x [expr {[place_mos $inst $cell $x $y] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Width of the row that place_row would draw
proc row_width {gap instances} {
    set width [expr {-$gap}]
    foreach {inst cell} $instances {
        lassign $::geometry($cell,diff) xmin ymin xmax ymax
        set width [expr {$width + $xmax - $xmin + $gap}]
    }
    return $width
}

proc column {inst k} {lindex $::pin($inst,columns) $k}
proc columns {inst} {llength $::pin($inst,columns)}
proc pad {inst j} {lindex $::pin($inst,pads) $j}

# Source or drain strip k down to a horizontal m2 track at y
proc drop {inst k y} {
    lassign [column $inst $k] x y1 y2
    vwire m1 $x $y [expr {$y1 + 0.1}]
    via1 $x $y
    return $x
}

# Every even or every odd strip of an instance down to one track
proc drops {inst parity y} {
    set xs {}
    for {set k $parity} {$k < [columns $inst]} {incr k 2} {
        lappend xs [drop $inst $k $y]
    }
    return $xs
}

# Joins the gate contacts of all fingers on m1
proc strap {inst} {
    set first [pad $inst 0]
    set last [pad $inst end]
    set y [lindex $first 1]
    rect m1 [expr {[lindex $first 2] - 0.06}] [expr {$y - 0.115}] \
        [expr {[lindex $last 3] + 0.06}] [expr {$y + 0.115}]
}

# Gate up to a horizontal m2 track at y, from the middle finger
proc rise {inst y} {
    strap $inst
    lassign [pad $inst [expr {[llength $::pin($inst,pads)] / 2}]] x py
    vwire m1 $x [expr {$py - 0.1}] $y
    via1 $x $y
    return $x
}

# Diode connection: the gate strap is widened over all strips and the strips
# of one parity rise into it
proc diode {inst parity} {
    set y [lindex [pad $inst 0] 1]
    set x1 [expr {min([lindex [pad $inst 0] 2] - 0.06, [lindex [column $inst 0] 0] - 0.115)}]
    set x2 [expr {max([lindex [pad $inst end] 3] + 0.06, [lindex [column $inst end] 0] + 0.115)}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    for {set k $parity} {$k < [columns $inst]} {incr k 2} {
        lassign [column $inst $k] x y1 y2
        rect m1 [expr {$x - 0.115}] [expr {$y2 - 0.2}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    }
}

# Horizontal m2 track from x1 to x2 at y
proc track {y x1 x2} {
    hwire m2 $y [expr {$x1 - 0.18}] [expr {$x2 + 0.18}]
}

# Track over a list of via places
proc span {y xs} {
    set xs [lsort -real $xs]
    track $y [lindex $xs 0] [lindex $xs end]
}

# Vertical m3 spine at x joining tracks at the given y values
proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.4
    foreach y $ys {via2 $x $y}
}

# ============================================================================
# Reset T-switch
# ============================================================================
# One row of n devices under one row of p devices. Each row sends its
# sources and drains down to m2 tracks under it and its gates up to tracks
# over it; m3 spines on the right join the tracks.

proc build_tswitch {} {
    global pin
    array unset pin
    open_cell tswitch

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------
    set nright [place_row 0 0 1.0 [list \
        MN1 [device tswitch MN1] MN2 [device tswitch MN2] MN3 [device tswitch MN3]]]
    set pright [place_row 0 5.5 1.0 [list \
        MP1 [device tswitch MP1] MP2 [device tswitch MP2] MP3 [device tswitch MP3]]]
    set right [expr {max($nright, $pright)}]

    # ------------------------------------------------------------------
    # Sources and drains
    # ------------------------------------------------------------------
    #       net   n track  p track
    set sd {
        A     -0.6     3.3
        MID   -1.1     3.8
        B     -1.6     4.3
        VREF  -2.1     4.8
    }
    foreach {net ny py} $sd {set track($net,n) $ny; set track($net,p) $py}
    # A and B take the odd strips of their gates, so B, the summing node,
    # has one diffusion strip.
    foreach row {n p} first {MN MP} {
        set a [drops ${first}1 1 $track(A,$row)]
        set m1 [drops ${first}1 0 $track(MID,$row)]
        set m2 [drops ${first}2 0 $track(MID,$row)]
        set b [drops ${first}2 1 $track(B,$row)]
        set m3 [drop ${first}3 0 $track(MID,$row)]
        set v [drop ${first}3 1 $track(VREF,$row)]
        set xs(A,$row) $a
        set xs(MID,$row) [concat $m1 $m2 $m3]
        set xs(B,$row) $b
        set xs(VREF,$row) $v
    }

    # ------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------
    set xs(EN,n)  [list [rise MN1 2.0] [rise MN2 2.0]]
    set xs(ENB,n) [rise MN3 2.5]
    set xs(ENB,p) [list [rise MP1 8.5] [rise MP2 8.5]]
    set xs(EN,p)  [rise MP3 9.0]
    set track(EN,n) 2.0;  set track(ENB,n) 2.5
    set track(ENB,p) 8.5; set track(EN,p) 9.0

    # ------------------------------------------------------------------
    # Spines
    # ------------------------------------------------------------------
    set x [expr {$right + 1.0}]
    foreach net {A MID B VREF EN ENB} {
        foreach row {n p} {
            span $track($net,$row) [concat $xs($net,$row) $x]
        }
        spine $x [list $track($net,n) $track($net,p)]
        set spinex($net) $x
        set x [expr {$x + 0.8}]
    }
    set edge [expr {$x - 0.4}]

    # ------------------------------------------------------------------
    # Taps and well
    # ------------------------------------------------------------------
    tap p 0 [expr {$edge + 1.0}] -2.8 1
    stack [expr {$edge + 0.6}] -2.8 m1 m3
    tap n 0 [expr {$edge + 1.8}] 9.7 1
    stack [expr {$edge + 1.4}] 9.7 m1 m3
    vwire m3 [expr {$edge + 1.4}] -3.6 9.7 0.4
    rect nwell -0.5 5.1 [expr {$edge + 2.3}] 10.2

    # ------------------------------------------------------------------
    # Block pins
    # ------------------------------------------------------------------
    foreach net {A B EN ENB VREF} {
        port $net m3 $spinex($net) $track($net,n)
    }
    port VSS m3 [expr {$edge + 0.6}] -2.8
    port VDD m3 [expr {$edge + 1.4}] -3.6
    save tswitch
}

# ============================================================================
# Feedback capacitor array and its switches
# ============================================================================
# 64 units in an 8 x 8 common centroid inside a ring of dummy units whose
# plates are both on VSS. Each quadrant holds four units of every group in
# a Latin square and the quadrants mirror each other about both axes.
#
# The gaps between rows alternate. Odd rows turn their top contacts up and
# even rows turn them down, so the top plates of two rows meet in a SUM gap
# that holds the SUM bus alone. The bottom plates drop on m3 into the other
# gaps, where each group has an m2 bus, and m3 spines on the right carry the
# buses on to the switches. SUM leaves on the left, away from those spines.

set quadrant {
    {0 1 2 3}
    {2 3 0 1}
    {1 0 3 2}
    {3 2 1 0}
}

proc cf_group {column row} {
    # column and row count from 0 over the 8 x 8 active units
    if {$column > 3} {set column [expr {7 - $column}]}
    if {$row > 3} {set row [expr {7 - $row}]}
    return [lindex $::quadrant $row $column]
}

# Cf unit with its MIM at the origin and a two-cut top contact in the middle
# of one edge (n, s, e or w), whose m4 ends 0.7 um outside the MIM. Keep m4
# off the rest of the unit: Magic counts m4 over a MIM as m4 to m3
# capacitance although the top plate screens it in silicon, and here that
# lands across Cf.
proc cf_unit {side edge} {
    global geometry
    set cell cf_unit_$edge
    if {[info exists geometry($cell,model)]} {return $cell}
    load $cell -silent
    rect mimcap 0 0 $side $side
    rect m3 -0.2 -0.2 [expr {$side + 0.2}] [expr {$side + 0.2}]

    # contact drawn for edge n in (along, across) and turned into place
    set middle [expr {$side / 2.0}]
    foreach {layer a1 c1 a2 c2} [list \
        mimcc -0.16  [expr {$side - 0.82}]  0.16  [expr {$side - 0.1}] \
        m4    -0.165 [expr {$side - 0.825}] 0.165 [expr {$side + 0.7}]] {
        set a1 [expr {$middle + $a1}]
        set a2 [expr {$middle + $a2}]
        switch -- $edge {
            n {rect $layer $a1 $c1 $a2 $c2}
            s {rect $layer $a1 [expr {$side - $c1}] $a2 [expr {$side - $c2}]}
            e {rect $layer $c1 $a1 $c2 $a2}
            w {rect $layer [expr {$side - $c1}] $a1 [expr {$side - $c2}] $a2}
        }
    }
    save $cell
    back
    set geometry($cell,model) cap
    return $cell
}

proc build_cf_array {} {
    global pin cf_cap_side cf_groups cf_units
    array unset pin
    if {$cf_groups != 4 || $cf_units != 16} {error "the Cf array pattern is drawn for 4 groups of 16"}
    set side $cf_cap_side
    foreach edge {n s e w} {cf_unit $side $edge}
    open_cell cf_array

    # A drop to the far bus of a bottom-plate gap ends 1.35 um from the MIM
    # across the gap, just clear of the 1.34 um that Magic asks.
    #   gap         MIM to MIM (um)
    set bottom_gap  5.0
    set sum_gap     7.0

    set middle [expr {$side / 2.0}]
    set pitchx [expr {$side + 1.6}]
    set y 0
    for {set row 0} {$row < 10} {incr row} {
        set rowy($row) $y
        set y [expr {$y + $side + ($row % 2 ? $sum_gap : $bottom_gap)}]
    }
    for {set column 0} {$column < 10} {incr column} {
        set colx($column) [expr {$column * $pitchx}]
    }
    set nets {OUT BOT1 BOT2 BOT3}

    # ------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------
    for {set row 0} {$row < 10} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            if {$row == 0} {
                set edge s
            } elseif {$row == 9} {
                set edge n
            } elseif {$column == 0} {
                set edge w
            } elseif {$column == 9} {
                set edge e
            } else {
                set edge [expr {$row % 2 ? "n" : "s"}]
            }
            set unitedge($column,$row) $edge
            box values [grid $colx($column)]um [grid $rowy($row)]um \
                [grid $colx($column)]um [grid $rowy($row)]um
            getcell cf_unit_$edge child 0 0
            identify C${column}_$row
        }
    }

    # ------------------------------------------------------------------
    # Dummy ring on VSS
    # ------------------------------------------------------------------
    # An m3 ring joins the dummy bottom plates, and each dummy top contact
    # lands on it through a via 0.75 um outside its MIM.
    set left -1.7
    set right [expr {$colx(9) + $side + 1.7}]
    set ringbottom -1.7
    set ringtop [expr {$rowy(9) + $side + 1.7}]
    rect m3 $left $ringbottom -0.2 $ringtop
    rect m3 [expr {$right - 1.5}] $ringbottom $right $ringtop
    rect m3 $left $ringbottom $right -0.2
    rect m3 $left [expr {$ringtop - 1.5}] $right $ringtop
    for {set row 0} {$row < 10} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            if {$row > 0 && $row < 9 && $column > 0 && $column < 9} {continue}
            set x $colx($column)
            set y $rowy($row)
            switch -- $unitedge($column,$row) {
                n {via3 [expr {$x + $middle}] [expr {$y + $side + 0.75}]}
                s {via3 [expr {$x + $middle}] [expr {$y - 0.75}]}
                e {via3 [expr {$x + $side + 0.75}] [expr {$y + $middle}]}
                w {via3 [expr {$x - 0.75}] [expr {$y + $middle}]}
            }
        }
    }

    # ------------------------------------------------------------------
    # Bottom plates to the group buses
    # ------------------------------------------------------------------
    # A bottom-plate gap holds the buses of the rows on both sides, 0.6 um
    # apart. Drops from below and from above stand 2 um either side of the
    # unit's middle, so that they never meet.
    foreach gap {0 2 4 6 8} {
        set centre [expr {$rowy($gap) + $side + $bottom_gap / 2.0}]
        foreach net $nets offset {-0.9 -0.3 0.3 0.9} {
            set bus($net,$gap) [expr {$centre + $offset}]
            set busx($net,$gap) {}
        }
        foreach row [list $gap [expr {$gap + 1}]] {
            if {$row < 1 || $row > 8} {continue}
            if {$row == $gap} {
                set shift -2.0
                set inside [expr {$rowy($row) + $side - 0.3}]
            } else {
                set shift 2.0
                set inside [expr {$rowy($row) + 0.3}]
            }
            for {set column 1} {$column <= 8} {incr column} {
                set net [lindex $nets [cf_group [expr {$column - 1}] [expr {$row - 1}]]]
                set x [expr {$colx($column) + $middle + $shift}]
                vwire m3 $x $bus($net,$gap) $inside 0.5
                via2 $x $bus($net,$gap)
                lappend busx($net,$gap) $x
            }
        }
    }

    # ------------------------------------------------------------------
    # Top plates to SUM
    # ------------------------------------------------------------------
    # Each SUM gap has one m4 bus in its middle, 2.9 um from the plates on
    # either side, which runs left to the SUM spine outside the ring.
    set sumx [expr {$left - 1.6}]
    set sumys {}
    foreach gap {1 3 5 7} {
        set sumy [expr {$rowy($gap) + $side + $sum_gap / 2.0}]
        for {set column 1} {$column <= 8} {incr column} {
            vwire m4 [expr {$colx($column) + $middle}] [expr {$rowy($gap) + $side + 0.5}] \
                [expr {$rowy([expr {$gap + 1}]) - 0.5}] 0.33
        }
        hwire m4 $sumy [expr {$sumx - 0.4}] [expr {$colx(8) + $middle + 0.4}] 0.8
        lappend sumys $sumy
    }

    # ------------------------------------------------------------------
    # Bus spines
    # ------------------------------------------------------------------
    set x [expr {$right + 1.0}]
    foreach net $nets {
        set ys {}
        foreach gap {0 2 4 6 8} {
            span $bus($net,$gap) [concat $busx($net,$gap) $x]
            lappend ys $bus($net,$gap)
        }
        set spinex($net) $x
        set spiney($net) $ys
        set x [expr {$x + 0.8}]
    }

    # ------------------------------------------------------------------
    # Switch rows
    # ------------------------------------------------------------------
    # Group g joins OUT through MNgO and MPgO when SELg is high and VREF
    # through MNgR and MPgR when it is low. The rows stand under the array
    # and end, with their select spines, left of the bus spines.
    set nlist {}
    set plist {}
    foreach g {1 2 3} {
        lappend nlist MN${g}O [device cf_array MN${g}O] MN${g}R [device cf_array MN${g}R]
        lappend plist MP${g}O [device cf_array MP${g}O] MP${g}R [device cf_array MP${g}R]
    }
    set sx [expr {$right - max([row_width 1.0 $nlist], [row_width 1.0 $plist]) - 10.0}]
    set sy [expr {$ringbottom - 18.0}]
    set nright [place_row $sx $sy 1.0 $nlist]
    set pright [place_row $sx [expr {$sy + 9.0}] 1.0 $plist]

    #       net    n track  p track
    set sd {
        BOT1   -0.6     6.3
        BOT2   -1.1     6.8
        BOT3   -1.6     7.3
        OUT    -2.1     7.8
        VREF   -2.6     8.3
    }
    foreach {net ny py} $sd {
        set track($net,n) [expr {$sy + $ny}]
        set track($net,p) [expr {$sy + $py}]
        set xs($net,n) {}
        set xs($net,p) {}
    }
    foreach g {1 2 3} {
        foreach row {n p} prefix {MN MP} {
            foreach kind {O R} far {OUT VREF} {
                set inst $prefix$g$kind
                lappend xs(BOT$g,$row) {*}[drops $inst 0 $track(BOT$g,$row)]
                lappend xs($far,$row) {*}[drops $inst 1 $track($far,$row)]
            }
        }
    }

    # gates
    set gate {SEL1 3.0 SEL1B 3.5 SEL2 4.0 SEL2B 4.5 SEL3 5.0 SEL3B 5.5}
    set ptop [expr {$sy + 9.0 + 2.0}]
    foreach {net offset} $gate {
        set track($net,n) [expr {$sy + $offset}]
        set track($net,p) [expr {$ptop + $offset - 2.0}]
    }
    foreach g {1 2 3} {
        set xs(SEL$g,n)  [list [rise MN${g}O $track(SEL$g,n)]]
        set xs(SEL${g}B,n) [list [rise MN${g}R $track(SEL${g}B,n)]]
        set xs(SEL${g}B,p) [list [rise MP${g}O $track(SEL${g}B,p)]]
        set xs(SEL$g,p)  [list [rise MP${g}R $track(SEL$g,p)]]
    }

    # bottom plate spines reach down to the switch tracks
    foreach g {1 2 3} {
        foreach row {n p} {
            span $track(BOT$g,$row) [concat $xs(BOT$g,$row) $spinex(BOT$g)]
            lappend spiney(BOT$g) $track(BOT$g,$row)
        }
    }
    foreach row {n p} {
        span $track(OUT,$row) [concat $xs(OUT,$row) $spinex(OUT)]
        lappend spiney(OUT) $track(OUT,$row)
    }
    foreach net $nets {spine $spinex($net) $spiney($net)}

    # select and VREF spines on the right of the switches
    set x [expr {max($nright, $pright) + 1.0}]
    foreach net {VREF SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B} {
        foreach row {n p} {
            span $track($net,$row) [concat $xs($net,$row) $x]
        }
        spine $x [list $track($net,n) $track($net,p)]
        set spinex($net) $x
        set x [expr {$x + 0.8}]
    }
    set edge [expr {$x - 0.4}]

    # taps and well
    set vssx [expr {$left + 0.75}]
    set vssy [expr {$sy - 3.3}]
    tap p $vssx $edge $vssy 1
    stack $vssx $vssy m1 m3
    vwire m3 $vssx $vssy $ringbottom 1.5
    set vddy [expr {$ptop + 4.3}]
    tap n $sx [expr {$edge + 1.4}] $vddy 1
    rect nwell [expr {$sx - 0.6}] [expr {$sy + 8.6}] [expr {$edge + 1.9}] [expr {$vddy + 0.6}]

    # ------------------------------------------------------------------
    # Block pins
    # ------------------------------------------------------------------
    set bottom [expr {$vssy - 1.0}]
    vwire m4 $sumx $bottom [expr {[lindex $sumys end] + 0.4}] 0.8
    stack [expr {$edge + 1.0}] $vddy m1 m3
    vwire m3 [expr {$edge + 1.0}] $bottom $vddy 0.4

    port SUM m4 $sumx $bottom
    foreach net {OUT VREF SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B} {
        port $net m3 $spinex($net) $track($net,n)
    }
    port VSS m3 $vssx $vssy
    port VDD m3 [expr {$edge + 1.0}] $bottom
    save cf_array
}

# ============================================================================
# Rows of transistors
# ============================================================================
# A row is {kind well gap instances}, kind n or p, well "shared" (the
# common VDDA well or the substrate) or "island" (each p device in its own
# well, tied to its body net). An instance is {name cell even odd gate
# ?body?}: the nets of its even and odd source/drain strips and of its gate.
# A gate on the net of one of its strips is joined to it in place.
#
# The channel under row k holds, from the bottom, a track for every gate net
# of row k-1 and a track for every strip net of row k, then the row's tap
# strip. Tracks are kept by key NET/CHANNEL/side, with their y and the x of
# every via on them.

proc new_track {net channel side y} {
    global track_y track_x net_tracks
    set key $net/$channel/$side
    set track_y($key) $y
    set track_x($key) {}
    lappend net_tracks($net) $key
    return $key
}

proc build_rows {rows y x0} {
    global pin track_y track_x
    set pending {}
    set channel 0
    set wells {}
    set right $x0

    foreach row $rows {
        lassign $row kind well gap instances

        # ------------------------------------------------------------------
        # Channel under the row
        # ------------------------------------------------------------------
        set lower {}
        foreach {inst net} $pending {if {$net ni $lower} {lappend lower $net}}
        set upper {}
        foreach instance $instances {
            lassign $instance name cell even odd gate body
            foreach net [list $even $odd] {if {$net ni $upper} {lappend upper $net}}
            if {$well eq "island" && $body ni $upper} {lappend upper $body}
        }
        set supply [expr {$kind eq "n" ? "VSSA" : "VDDA"}]
        if {$well eq "shared" && $supply ni $upper} {lappend upper $supply}

        set t [expr {$y + 0.6}]
        foreach net $lower {
            set key($net,lower) [new_track $net $channel lower $t]
            set t [expr {$t + 0.5}]
        }
        if {[llength $lower]} {set t [expr {$t + 0.4}]}
        foreach net $upper {
            set key($net,upper) [new_track $net $channel upper $t]
            set t [expr {$t + 0.5}]
        }
        set strip [expr {$t + 0.1}]
        set bottom [expr {$strip + 0.55}]

        foreach {inst net} $pending {
            lappend track_x($key($net,lower)) [rise $inst $track_y($key($net,lower))]
        }

        # ------------------------------------------------------------------
        # Devices
        # ------------------------------------------------------------------
        set x $x0
        set top $bottom
        set pending {}
        set rowwells {}
        foreach instance $instances {
            lassign $instance name cell even odd gate body
            set left $x
            set x [expr {[place_mos $name $cell $x $bottom] + $gap}]
            foreach {parity net} [list 0 $even 1 $odd] {
                lappend track_x($key($net,upper)) {*}[drops $name $parity $track_y($key($net,upper))]
            }
            if {$gate eq $even} {
                diode $name 0
            } elseif {$gate eq $odd} {
                diode $name 1
            } else {
                lappend pending $name $gate
            }
            foreach pad $pin($name,pads) {set top [expr {max($top, [lindex $pad 1] + 0.115)}]}
            if {$well eq "island"} {
                set tapx [expr {$left - 0.5}]
                tap n [expr {$tapx - 0.1}] [expr {$x - $gap + 0.2}] $strip
                mcon $tapx $strip
                vwire m1 $tapx $track_y($key($body,upper)) $strip
                via1 $tapx $track_y($key($body,upper))
                lappend track_x($key($body,upper)) $tapx
                lappend rowwells [list [expr {$tapx - 0.5}] [expr {$strip - 0.4}] [expr {$x - $gap + 0.6}] island]
            }
        }
        set rowright [expr {$x - $gap}]
        set right [expr {max($right, $rowright)}]

        # ------------------------------------------------------------------
        # Tap strip and well
        # ------------------------------------------------------------------
        if {$well eq "shared"} {
            set tapx [expr {$x0 - 0.5}]
            tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$tapx - 0.1}] [expr {$rowright + 0.5}] $strip
            mcon $tapx $strip
            vwire m1 $tapx $track_y($key($supply,upper)) $strip
            via1 $tapx $track_y($key($supply,upper))
            lappend track_x($key($supply,upper)) $tapx
            if {$kind eq "p"} {
                lappend rowwells [list [expr {$tapx - 0.5}] [expr {$strip - 0.4}] [expr {$rowright + 1.0}] shared]
            }
        }
        foreach item $rowwells {lappend wells [linsert $item end [expr {$top + 0.3}]]}

        set y [expr {$top + 0.35}]
        incr channel
    }

    # ------------------------------------------------------------------
    # Wells
    # ------------------------------------------------------------------
    # The shared wells of successive p rows are drawn as one, so that no
    # narrow gap is left between them.
    set shared {}
    foreach item $wells {
        lassign $item x1 y1 x2 mode y2
        if {$mode eq "island"} {
            rect nwell $x1 $y1 $x2 $y2
        } else {
            lappend shared $item
        }
    }
    if {[llength $shared]} {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach item $shared {
            lassign $item a b c mode d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        rect nwell $x1 $y1 $x2 $y2
    }

    return [list $y $channel $pending $right]
}

# Tracks and spines. A net with tracks in more than one place, or one that
# leaves the rows, gets an m3 spine; spines stand side by side from x.
proc assign_spines {nets x} {
    global net_tracks spine_x
    foreach net [lsort [array names net_tracks]] {
        if {[llength $net_tracks($net)] > 1 || $net in $nets} {
            set spine_x($net) $x
            set x [expr {$x + 0.8}]
        }
    }
    return $x
}

proc draw_tracks {} {
    global track_y track_x net_tracks spine_x
    foreach net [array names net_tracks] {
        set ys {}
        foreach key $net_tracks($net) {
            set xs $track_x($key)
            if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
            if {[llength $xs] == 0} {error "track $key has no via"}
            span $track_y($key) $xs
            lappend ys $track_y($key)
        }
        if {[info exists spine_x($net)]} {spine $spine_x($net) $ys}
    }
}

# ============================================================================
# OTA
# ============================================================================
# Input pair: four units of each device in two rows, ABBA over BAAB, with a
# dummy finger at each end. Fold sources: two units of each device, AB over
# BA. Mirrors and cascodes stand side by side in their rows.

proc ota_rows {} {
    set pair [device ota MN1 4]
    set pairdummy [dummy ota MN1]
    set fold [device ota MPSL 2]
    set folddummy [dummy ota MPSL]
    set a [list $pair FOLDL TAIL INN]
    set b [list $pair FOLDR TAIL INP]
    set nd [list $pairdummy VSSA VSSA VSSA]
    set fa [list $fold FOLDL VDDA VBPS]
    set fb [list $fold FOLDR VDDA VBPS]
    set pd [list $folddummy VDDA VDDA VDDA]
    return [list \
        [list n shared 0.5 [list \
            [list DPA1 {*}$nd] [list MN1A {*}$a] [list MN2A {*}$b] \
            [list MN2B {*}$b] [list MN1B {*}$a] [list DPA2 {*}$nd]]] \
        [list n shared 0.5 [list \
            [list DPB1 {*}$nd] [list MN2C {*}$b] [list MN1C {*}$a] \
            [list MN1D {*}$a] [list MN2D {*}$b] [list DPB2 {*}$nd]]] \
        [list n shared 1.0 [list \
            [list MNT  [device ota MNT]  TAIL VSSA VBNT] \
            [list MNB  [device ota MNB]  VBN  VSSA VBN] \
            [list MNCS [device ota MNCS] VBPC VSSA VBN] \
            [list MNTS [device ota MNTS] VBPF VSSA VBN] \
            [list SWBN [device ota SWBN] VBN  VSSA ENB]]] \
        [list n shared 1.0 [list \
            [list MNML [device ota MNML] MIRSL VSSA MIRGL] \
            [list MNMR [device ota MNMR] MIRSR VSSA MIRGL] \
            [list MNCL [device ota MNCL] MIRGL MIRSL VBNC] \
            [list MNCR [device ota MNCR] GN    MIRSR VBNC] \
            [list MNCB [device ota MNCB] VBNC  XN    VBNC] \
            [list MNCA [device ota MNCA] XN    VSSA  VBNC]]] \
        [list n shared 1.0 [list \
            [list MNO  [device ota MNO]  OUT  VSSA GN] \
            [list SWO  [device ota SWO]  OUT  VSSA ENB] \
            [list SWG  [device ota SWG]  GN   VSSA ENB] \
            [list MNFR [device ota MNFR] GP   GN   VBNF] \
            [list MND2 [device ota MND2] VBNF TLN  VBNF] \
            [list MND1 [device ota MND1] TLN  VSSA TLN]]] \
        [list p shared 0.5 [list \
            [list DFA1 {*}$pd] [list MPSLA {*}$fa] [list MPSRA {*}$fb] [list DFA2 {*}$pd]]] \
        [list p shared 0.5 [list \
            [list DFB1 {*}$pd] [list MPSRB {*}$fb] [list MPSLB {*}$fa] [list DFB2 {*}$pd]]] \
        [list p shared 1.0 [list \
            [list MPCL [device ota MPCL] MIRGL FOLDL VBPC] \
            [list MPCR [device ota MPCR] GP    FOLDR VBPC] \
            [list MPB  [device ota MPB]  IBIAS VDDA IBIAS] \
            [list MPN  [device ota MPN]  VBN   VDDA IBIAS] \
            [list SWBP [device ota SWBP] IBIAS VDDA EN] \
            [list MPCS [device ota MPCS] VBNC  VDDA VBPS] \
            [list MPTS [device ota MPTS] VBNF  VDDA VBPS] \
            [list MPCB [device ota MPCB] VBPC  XP   VBPC] \
            [list MPCA [device ota MPCA] XP    VDDA VBPC]]] \
        [list p shared 1.0 [list \
            [list MPS  [device ota MPS]  SRCP  VDDA ENB] \
            [list MPO  [device ota MPO]  OUT   SRCP GP] \
            [list MPD1 [device ota MPD1] TLP   VDDA TLP]]] \
        [list p island 3.5 [list \
            [list MPFR [device ota MPFR] GN    GP   VBPF GP] \
            [list MPD2 [device ota MPD2] VBPF  TLP  VBPF TLP]]] \
    ]
}

# Resistor of series pieces side by side, both ends at the top: pieces
# 2i and 2i+1 are joined at the bottom and pieces 2i+1 and 2i+2 at the top.
# Returns the x of both ends and the y of their contacts.
proc resistor {name model width length pieces x y} {
    global geometry
    if {$pieces % 2} {error "$name: an even number of pieces keeps both ends on top"}
    set cell [res_cell [string map {. p} "${model}_l[expr {double($length) / $pieces}]"] \
        $model $width [expr {double($length) / $pieces}]]
    set pitch [expr {$width + 0.48}]
    lassign $geometry($cell,ends) low high
    for {set i 0} {$i < $pieces} {incr i} {
        set x0 [expr {$x + $i * $pitch}]
        box values [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        getcell $cell child 0 0
        identify ${name}_$i
        if {$i < $pieces - 1} {
            set end [expr {$i % 2 ? $high : $low}]
            set ey [lindex $end 1]
            rect m1 [expr {$x0 - 0.12}] [expr {$y + $ey - 0.2}] \
                [expr {$x0 + $pitch + 0.12}] [expr {$y + $ey + 0.2}]
        }
    }
    return [list $x [expr {$x + ($pieces - 1) * $pitch}] [expr {$y + [lindex $high 1]}] \
        [expr {($pieces - 1) * $pitch + $width}]]
}

# MIM units of the OTA in rows of `columns`, from (x, y) upwards. Each unit
# sends its top plate (m4 over the unit) and its bottom plate (m4 strip on
# its right) down into the gap under its row, where every net of the row has
# an m3 bus. The buses keep 1.34 um from every MIM edge, as Magic asks of
# m3 that is not a bottom plate. Returns the buses as net, y and via places.
proc mim_rows {units columns x y} {
    global geometry ota_cap_side
    set cell [cap_cell ota_unit $ota_cap_side]
    lassign $geometry($cell,plate) px1 py1 px2 py2
    lassign $geometry($cell,top) tx1 ty1 tx2 ty2
    lassign $geometry($cell,bottom) bx1 by1 bx2 by2
    set pitchx [expr {$px2 - $px1 + 2.0}]
    set buses {}
    set base $y

    for {set first 0} {$first < [llength $units]} {incr first $columns} {
        set row [lrange $units $first [expr {$first + $columns - 1}]]
        set nets {}
        foreach unit $row {
            lassign $unit name top bottom
            foreach net [list $top $bottom] {if {$net ni $nets} {lappend nets $net}}
        }
        set gap [expr {3.8 + 1.2 * ([llength $nets] - 1)}]
        set cy [expr {$base + $gap + 0.2 - $py1}]
        foreach net $nets k [lsearch -all $nets *] {
            set busy($net) [expr {$base + 1.9 + 1.2 * $k}]
            set busx($net) {}
        }

        foreach unit $row column [lsearch -all $row *] {
            lassign $unit name top bottom
            set cx [expr {$x + $column * $pitchx - $px1}]
            box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
            getcell $cell child 0 0
            identify $name

            set topx [expr {$cx + ($tx1 + $tx2) / 2}]
            vwire m4 $topx $busy($top) [expr {$cy + $ty1 + 1.0}] 0.8
            via3 $topx $busy($top)
            lappend busx($top) $topx
            set stripx [expr {$cx + ($bx1 + $bx2) / 2}]
            vwire m4 $stripx $busy($bottom) [expr {$cy + $by1 + 1.0}] 0.5
            via3 $stripx $busy($bottom)
            lappend busx($bottom) $stripx
        }
        foreach net $nets {lappend buses $net $busy($net) $busx($net)}
        set base [expr {$cy + $py2}]
    }
    return $buses
}

proc build_ota {} {
    global pin track_y track_x net_tracks spine_x geometry
    global miller_units load_units filter_w filter_l filter_pieces zero_w zero_l
    foreach name {pin track_y track_x net_tracks spine_x} {array unset $name}
    set rows [ota_rows]
    open_cell ota

    # ------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------
    lassign [build_rows $rows 0 0] y channel pending right

    # The top channel holds the gates of the last row, then the tracks that
    # join the rows, the resistors and the MIM units.
    set junction {OUT VSSA VDDA VBPS VBNT VBPF VBNF CCP CCN IBIAS VBN GP GN}
    set t [expr {$y + 0.6}]
    set lower {}
    foreach {inst net} $pending {if {$net ni $lower} {lappend lower $net}}
    foreach net $lower {
        set key($net) [new_track $net $channel lower $t]
        set t [expr {$t + 0.5}]
    }
    foreach {inst net} $pending {lappend track_x($key($net)) [rise $inst $track_y($key($net))]}
    set t [expr {$t + 0.4}]
    set jbottom $t
    foreach net $junction {
        set join($net) [new_track $net $channel upper $t]
        set t [expr {$t + 0.5}]
    }
    set jtop $t

    set ports {INP INN OUT IBIAS EN ENB VDDA VSSA}
    set x [assign_spines $ports [expr {$right + 1.5}]]

    # ------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------
    # Bias filters of 2 Mohm and the Miller zero resistors, right of the
    # spines, with their ends rising into the junction tracks.
    set rx [expr {$x + 2.0}]
    foreach {name model width length pieces a b} [list \
        RFS res_high_po_0p35 $filter_w $filter_l $filter_pieces IBIAS VBPS \
        RFT res_high_po_0p35 $filter_w $filter_l $filter_pieces VBN VBNT \
        RZP res_high_po_0p69 $zero_w $zero_l 2 GP CCP \
        RZN res_high_po_0p69 $zero_w $zero_l 2 GN CCN] {
        set cell [res_cell [string map {. p} "${model}_w${width}_l[expr {double($length) / $pieces}]"] \
            $model $width [expr {double($length) / $pieces}]]
        set ry [expr {$jbottom - 1.2 - [lindex $geometry($cell,ends) 1 1]}]
        lassign [resistor $name $model $width $length $pieces $rx $ry] left rightend top span
        foreach end [list $left $rightend] net [list $a $b] {
            vwire m1 $end $top $track_y($join($net)) 0.25
            via1 $end $track_y($join($net))
            lappend track_x($join($net)) $end
        }
        set rx [expr {$rx + $span + 3.0}]
    }

    # ------------------------------------------------------------------
    # MIM units
    # ------------------------------------------------------------------
    set units {}
    for {set i 1} {$i <= $miller_units} {incr i} {lappend units [list CP$i CCP OUT]}
    for {set i 1} {$i <= $miller_units} {incr i} {lappend units [list CN$i CCN OUT]}
    for {set i 1} {$i <= $load_units} {incr i} {lappend units [list CO$i OUT VSSA]}
    lappend units {CFS VDDA VBPS} {CFT VBNT VSSA} {CTP VDDA VBPF} {CTN VBNF VSSA}
    set columns [expr {([llength $units] + 3) / 4}]
    set buses [mim_rows $units $columns 0 [expr {$jtop + 1.0}]]

    # Buses leave on the left to one m4 spine per net, which comes down to
    # its junction track.
    set sx -2.0
    foreach net {OUT VSSA VDDA VBPS VBNT VBPF VBNF CCP CCN} {
        set mimspine($net) $sx
        set sx [expr {$sx - 1.2}]
    }
    foreach {net busy xs} $buses {
        hwire m3 $busy $mimspine($net) [expr {[lindex [lsort -real $xs] end] + 0.4}] 0.8
        via3 $mimspine($net) $busy
        lappend busys($net) $busy
    }
    foreach net [array names mimspine] {
        set ys [lsort -real $busys($net)]
        vwire m4 $mimspine($net) $track_y($join($net)) [expr {[lindex $ys end] + 0.4}] 0.8
        stack $mimspine($net) $track_y($join($net)) m2 m4
        lappend track_x($join($net)) $mimspine($net)
    }

    draw_tracks

    # ------------------------------------------------------------------
    # Block pins
    # ------------------------------------------------------------------
    foreach net $ports {
        port $net m3 $spine_x($net) [lindex [lsort -real [lmap k $net_tracks($net) {set track_y($k)}]] 0]
    }
    save ota
}

# ============================================================================
# Core
# ============================================================================
# The three blocks stand side by side on one bottom line. Every block pin
# drops straight down (m3, or m4 for SUM) to a channel of m2 tracks under
# the blocks, one track per core port. SUM takes the lowest track, beside
# VREF alone, because any run of it along OUT adds to Cf.

#   channel tracks from the top
set core_ports {OUT IBIAS END ENDB RSTD RSTDB CF1D CF1DB CF2D CF2DB CF3D CF3DB VDDA VSSA VREF SUM}

#   block     block pin -> core port
set core_nets {
    cf_array  {SUM SUM OUT OUT VREF VREF SEL1 CF1D SEL1B CF1DB SEL2 CF2D SEL2B CF2DB
               SEL3 CF3D SEL3B CF3DB VDD VDDA VSS VSSA}
    tswitch   {A OUT B SUM EN RSTD ENB RSTDB VREF VREF VDD VDDA VSS VSSA}
    ota       {INP VREF INN SUM OUT OUT IBIAS IBIAS EN END ENB ENDB VDDA VDDA VSSA VSSA}
}

proc instance_box {} {
    lmap value [box values] {expr {$value * 0.005}}
}

# Places a block with the lower left corner of its bounding box at (x, y)
proc place_block {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0
    lassign [instance_box] x1 y1 x2 y2
    delete
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values [grid $dx]um [grid $dy]um [grid $dx]um [grid $dy]um
    getcell $cell child 0 0
    identify x$cell
    return [list $dx $dy [expr {$x2 - $x1 + $x}]]
}

proc build_core {} {
    global pins core_ports core_nets
    build_tswitch
    build_cf_array
    build_ota
    open_cell cv_core

    # ------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------
    set x 0
    foreach block {cf_array tswitch ota} {
        lassign [place_block $block $x 0] dx($block) dy($block) right
        set x [expr {$right + 5.0}]
    }

    # ------------------------------------------------------------------
    # Port channel
    # ------------------------------------------------------------------
    set y -3.0
    foreach net $core_ports {
        set track($net) $y
        set xs($net) {}
        set y [expr {$y - 0.6}]
    }
    foreach {block map} $core_nets {
        foreach {pin net} $map {
            lassign $pins($block,$pin) px py layer
            set px [expr {$px + $dx($block)}]
            set py [expr {$py + $dy($block)}]
            if {$layer eq "m4"} {
                vwire m4 $px $track($net) $py 0.6
                stack $px $track($net) m2 m4
            } else {
                vwire m3 $px $track($net) $py 0.4
                via2 $px $track($net)
            }
            lappend xs($net) $px
        }
    }
    foreach net $core_ports {
        set left [expr {[lindex [lsort -real $xs($net)] 0] - 2.0}]
        span $track($net) [concat $xs($net) $left]
        port $net m2 $left $track($net)
    }
    save cv_core
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A script that sets dev_blocks before sourcing this one gets the procedures
# only, to draw and check one block at a time (with block_labels set).

if {![info exists dev_blocks]} {
    build_core
    load cv_core
    gds write cv_core.gds
    quit -noprompt
}
