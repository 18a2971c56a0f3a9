# Placement of the rows and drawing of each plan, sourced by lib.tcl

proc lay::finish {} {
    variable state
    variable group_gap

    # how many items and ports use each net
    set usage [dict create]
    foreach port [dict get $state ports] { dict incr usage $port }
    foreach row [dict get $state rows] {
        foreach item [dict get $row items] {
            set nets {}
            if {[dict get $item kind] eq "block"} {
                set nets [dict values [dict get $item connections]]
            } else {
                foreach {inst terminals} [dict get $item devices] { lappend nets {*}$terminals }
            }
            foreach net [lsort -unique $nets] { dict incr usage $net }
        }
    }

    # plans, and each row placed left to right with its centre item on x = 0
    set rows {}
    foreach row [dict get $state rows] {
        set facing [dict get $row facing]
        set plans {}
        foreach item [dict get $row items] {
            if {[dict get $item kind] eq "block"} {
                if {$facing ne "up"} { fail "block [dict get $item name] in a row facing down" }
                set plan [plan_block $item]
            } else {
                switch [kind_of [dict get $item size device]] {
                    res { set plan [plan_res $item $facing $usage] }
                    cap { set plan [plan_cap $item $facing] }
                    default { set plan [plan_mos $item $facing] }
                }
            }
            dict set plan name [dict get $item name]
            dict set plan centre [dict get $item centre]
            lappend plans $plan
        }
        set x 0
        set anchor {}
        set height 0
        foreach plan $plans {
            if {[dict get $plan centre]} {
                if {$anchor ne {}} { fail "two centre items in one row" }
                set anchor [expr {$x + [dict get $plan w] / 2}]
            }
            set x [expr {$x + [dict get $plan w] + $group_gap}]
            set height [expr {max($height, [dict get $plan h])}]
        }
        if {$anchor eq {}} { set anchor [expr {($x - $group_gap) / 2}] }
        set x [expr {-[even $anchor]}]
        set placed {}
        foreach plan $plans {
            dict set plan x $x
            # rows facing up line their items up at the top, rows facing down at the bottom
            dict set plan oy [expr {$facing eq "up" ? $height - [dict get $plan h] : 0}]
            lappend placed $plan
            set x [expr {$x + [dict get $plan w] + $group_gap}]
        }
        lappend rows [dict create facing $facing plans $placed height $height]
    }

    set routing [plan_routes $rows]

    # rows and channels bottom up
    set y 0
    set bases {}
    set channel_bases {}
    set index 0
    foreach row $rows {
        lappend bases $y
        set y [expr {$y + [dict get $row height]}]
        lappend channel_bases $y
        set y [expr {$y + [lindex [dict get $routing heights] $index]}]
        incr index
    }
    set cell_top $y

    foreach row $rows base $bases {
        foreach plan [dict get $row plans] {
            draw_plan $plan [dict get $plan x] [expr {$base + [dict get $plan oy]}]
        }
    }
    draw_routes $rows $routing $bases $channel_bases $cell_top
    draw_supply $rows $bases $cell_top
    save_cell
}

proc lay::draw_plan {plan x y} {
    variable state
    foreach instance [dict get $plan instances] {
        lassign $instance def inst placement
        lassign $placement px py bbox mirror
        set ax [expr {$x + $px}]
        set ay [expr {$y + $py}]
        box values ${ax}i ${ay}i ${ax}i ${ay}i
        getcell $def
        identify $inst
        if {$mirror} { sideways }
        lassign $bbox bx0 by0 bx1 by1
        lassign [box values] sx0 sy0 sx1 sy1
        if {$sx0 != $ax || $sy0 != $ay || $sx1 - $sx0 != $bx1 - $bx0 || $sy1 - $sy0 != $by1 - $by0} {
            fail "$inst landed at {$sx0 $sy0 $sx1 $sy1}, expected its bbox at $ax $ay"
        }
        dict set state bbox [merge_box [dict get $state bbox] [list $sx0 $sy0 $sx1 $sy1]]
    }
    if {[dict exists $plan ring]} {
        lassign [dict get $plan ring] kind rx0 ry0 rx1 ry1
        set rx0 [expr {$rx0 + $x}]
        set rx1 [expr {$rx1 + $x}]
        set ry0 [expr {$ry0 + $y}]
        set ry1 [expr {$ry1 + $y}]
        if {$kind eq "pmos"} {
            set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        } else {
            set params {plus_diff_type psd plus_contact_type psc sub_type psub}
        }
        set params [dict merge $sky130::ruleset $params {viagl 100 viagr 100}]
        set cx [expr {($rx0 + $rx1) / 2}]
        set cy [expr {($ry0 + $ry1) / 2}]
        box values ${cx}i ${cy}i ${cx}i ${cy}i
        sky130::guard_ring [expr {($rx1 - $rx0) * 0.005}] [expr {($ry1 - $ry0) * 0.005}] $params

        # the kit's ring procedure also sets FIXED_BBOX on the cell, which would be written out
        # as a boundary around the last ring drawn
        property FIXED_BBOX {}
    }
    rect_all [dict get $plan rects] $x $y
    if {[dict exists $plan plate]} {
        lassign [dict get $plan plate] net px0 py0 px1 py1
        rect metal4 [expr {$x + $px0}] [expr {$y + $py0}] [expr {$x + $px1}] [expr {$y + $py1}]
    }
}
