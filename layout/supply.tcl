# Supply bands and trunks, the cell summary and the GDS output, sourced by lib.tcl

# Supply: a metal5 band along the bottom for the supply of the bottom row, one along the top
# for the other, and from every plate a metal5 trunk straight to its band with via4 on the plate.
# A cell with one supply port has the bottom band only. Items without a plate (capacitors) get
# no trunk, and bands and trunks are cut around them.
proc lay::draw_supply {rows bases cell_top} {
    variable state
    variable band
    variable wire5
    variable via4
    variable cells
    lassign [dict get $state extent] left right
    set first {}
    foreach plan [dict get [lindex $rows 0] plans] {
        if {[dict get $plan kind] eq "block" || [dict exists $plan plate]} {
            set first $plan
            break
        }
    }
    if {$first eq {}} { fail "the bottom row has nothing on a supply" }
    if {[dict get $first kind] eq "block"} {
        set bottom_net [dict get $first bands bottom]
    } else {
        set bottom_net [lindex [dict get $first plate] 0]
    }
    set top_net [expr {$bottom_net eq "VDD" ? "VSS" : "VDD"}]
    set top_band [expr {$top_net in [dict get $state ports]}]
    set low_limit [expr {$band + $wire5}]
    set high_limit [expr {$top_band ? $cell_top - $band - $wire5 : $cell_top}]

    # We keep metal5 off the capacitor arrays, because a supply sheet over a MIM top plate would
    # add its own capacitance to the plate's net.
    set bare {}
    foreach row $rows base $bases {
        foreach plan [dict get $row plans] {
            if {[dict get $plan kind] eq "block" || [dict exists $plan plate]} { continue }
            set y0 [expr {$base + [dict get $plan oy]}]
            lappend bare [list [dict get $plan x] $y0 [expr {[dict get $plan x] + [dict get $plan w]}] \
                              [expr {$y0 + [dict get $plan h]}]]
        }
    }

    set bands [list $bottom_net 0 $band]
    if {$top_band} { lappend bands $top_net [expr {$cell_top - $band}] $cell_top }
    set label_x {}
    foreach {net y0 y1} $bands {
        set pieces [cut_span $left $right $y0 $y1 $bare]
        foreach piece $pieces { rect metal5 [lindex $piece 0] $y0 [lindex $piece 1] $y1 }
        dict set label_x $net [label_place $pieces]
    }
    set trunks {}

    foreach row $rows base $bases {
        foreach plan [dict get $row plans] {
            set x0 [dict get $plan x]
            set x1 [expr {$x0 + [dict get $plan w]}]
            set y0 [expr {$base + [dict get $plan oy]}]
            set y1 [expr {$y0 + [dict get $plan h]}]
            if {[dict get $plan kind] eq "block"} {
                # a block carries its own bands at its bottom and top edges
                if {[dict get $plan bands bottom] ne $bottom_net} {
                    fail "[dict get $plan name] has [dict get $plan bands bottom] along its bottom"
                }
                rect metal5 $x0 0 $x1 [expr {$y0 + $band}]
                rect metal5 $x0 [expr {$y1 - $band}] $x1 $cell_top
                continue
            }
            if {![dict exists $plan plate]} { continue }
            set net [lindex [dict get $plan plate] 0]
            if {$net ne $bottom_net && !$top_band} { fail "[dict get $plan name]: no $net band" }
            set t0 [expr {$x0 + 60}]
            set t1 [expr {$x1 - 60}]
            if {$t1 - $t0 < $wire5} {
                set middle [expr {($x0 + $x1) / 2}]
                set t0 [expr {$middle - $wire5 / 2}]
                set t1 [expr {$middle + $wire5 / 2}]
            }
            if {$net eq $bottom_net} {
                set from 0
                set to [expr {min($y1 - 60, $high_limit)}]
                set v0 [expr {$y0 + 24}]
                set v1 [expr {$to - 24}]
            } else {
                set from [expr {max($y0 + 60, $low_limit)}]
                set to $cell_top
                set v0 [expr {$from + 24}]
                set v1 [expr {min($y1, $cell_top - $band) - 24}]
            }
            set joined 0
            foreach piece [cut_span $t0 $t1 $from $to $bare] {
                lassign $piece p0 p1
                set u0 [expr {max($p0, $x0) + 24}]
                set u1 [expr {min($p1, $x1) - 24}]
                if {$v1 - $v0 < $via4 || $u1 - $u0 < $via4} { continue }
                rect metal5 $p0 $from $p1 $to
                rect via4 $u0 $v0 $u1 $v1
                lappend trunks [list $p0 $p1 $from $to $net]
                set joined 1
            }
            if {!$joined} {
                fail "[dict get $plan name]: no room for via4 between its plate and the $net trunk"
            }
        }
    }

    # Trunks of one net closer than metal5's 1.6 um spacing are joined across the gap; trunks of
    # two nets that close are a placement fault.
    set trunks [lsort -integer -index 0 $trunks]
    for {set i 0} {$i < [llength $trunks]} {incr i} {
        lassign [lindex $trunks $i] a0 a1 ay0 ay1 anet
        for {set j [expr {$i + 1}]} {$j < [llength $trunks]} {incr j} {
            lassign [lindex $trunks $j] b0 b1 by0 by1 bnet
            set gap [expr {$b0 - $a1}]
            set low [expr {max($ay0, $by0)}]
            set high [expr {min($ay1, $by1)}]
            if {$gap <= 0 || $gap >= 320 || $high <= $low} continue
            if {$anet ne $bnet} {
                fail "metal5 trunks of $anet and $bnet lie [expr {$gap * 0.005}] um apart"
            }
            rect metal5 $a1 $low $b0 $high
        }
    }

    # supply labels on the bands, on the axis where the band is there
    foreach {net y0 y1} $bands {
        set x [dict get $label_x $net]
        box values [expr {$x - 100}]i ${y0}i [expr {$x + 100}]i ${y1}i
        label $net c metal5
        port make [dict get $state supply_label $net]
    }
    dict set state bands [dict create bottom $bottom_net top $top_net]
}

# The pieces of metal5 from x0 to x1 between y0 and y1 that keep off the boxes, each at least
# a wire wide
proc lay::cut_span {x0 x1 y0 y1 boxes} {
    variable wire5
    set pieces [list [list $x0 $x1]]
    foreach box $boxes {
        lassign $box b0 c0 b1 c1
        if {$c1 <= $y0 || $c0 >= $y1} { continue }
        set cut {}
        foreach piece $pieces {
            lassign $piece p0 p1
            if {$b1 <= $p0 || $b0 >= $p1} {
                lappend cut $piece
                continue
            }
            if {$b0 - $p0 >= $wire5} { lappend cut [list $p0 $b0] }
            if {$p1 - $b1 >= $wire5} { lappend cut [list $b1 $p1] }
        }
        set pieces $cut
    }
    return $pieces
}

# x = 0 if a piece holds the axis, else the middle of the widest piece
proc lay::label_place {pieces} {
    set best {}
    foreach piece $pieces {
        lassign $piece p0 p1
        if {$p0 <= -100 && $p1 >= 100} { return 0 }
        if {$best eq {} || $p1 - $p0 > [lindex $best 1] - [lindex $best 0]} { set best $piece }
    }
    if {$best eq {}} { fail "no supply band left for a label" }
    even [expr {([lindex $best 0] + [lindex $best 1]) / 2.0}]
}

proc lay::save_cell {} {
    variable state
    variable cells
    set cell [dict get $state cell]
    lassign [dict get $state bbox] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]
    dict set cells $cell [dict create bbox [dict get $state bbox] ports_x [dict get $state ports_x] \
                              ports [dict get $state ports] bands [dict get $state bands] area $area]
    puts [format "layout: %s %.2f x %.2f um, %.0f um2" $cell \
              [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}] $area]
}

# Magic 8.3 drops the RPM implant (86/20) of a resistor cell that it has written to GDS before
# in the same session, so every GDS comes from a session of its own.
proc lay::write_gds {} {
    variable state
    variable gds
    set cell [dict get $state cell]
    file mkdir $gds
    load $cell
    gds write [file join $gds $cell.gds]
}
