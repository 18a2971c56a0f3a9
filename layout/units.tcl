# Resistor rows in an explicit unit order, and groups with their fingers scaled, sourced by lib.tcl

# units NAME {INST {a b} ...} ORDER ?centre?: one resistor row of the size NAME, drawn in the
# order given, one unit of INST for each time it appears. A device thus has as many units as
# the order lists, and the units of several devices can be interleaved.
proc lay::units {name devices order args} {
    variable state
    set size [size_of [dict get $state sizes] $name]
    if {[kind_of [dict get $size device]] ne "res"} { fail "$name: a unit row takes resistors only" }
    set flags [options $name $args {centre}]
    add_item [dict create kind group name $name devices $devices size $size order $order \
                  centre [dict get $flags centre] flip 0]
}

# scaled NAME FACTOR {INST {d g s} ...} ?options?: a group of NAME with FACTOR times its fingers
# (or resistor units), for binary-weighted devices that share one size entry
proc lay::scaled {name factor devices args} {
    variable state
    set size [size_of [dict get $state sizes] $name]
    set key [expr {[kind_of [dict get $size device]] eq "res" ? "n" : "nf"}]
    set base [expr {[dict exists $size $key] ? [dict get $size $key] : 1}]
    dict set size $key [expr {$base * $factor}]
    set flags [options $name $args {centre mirrored}]
    add_item [dict create kind group name $name devices $devices size $size \
                  centre [dict get $flags centre] flip [dict get $flags mirrored]]
}

# Unit row. Unit k of a device runs from its node k to node k + 1, turned at every unit so that
# each inner node sits at one end of the row. The heads of a net at one end are joined on a
# metal2 lane above (or below) the row, reached by a metal1 riser from each head; nets that
# leave the group get one pin on each lane they have.
proc lay::plan_units {item facing usage} {
    variable supplies
    variable stub_pitch
    set size [dict get $item size]
    set name [dict get $item name]
    set dummies [end_dummies $name $size 0]

    set ends [dict create]
    foreach {inst pair} [dict get $item devices] {
        if {[llength $pair] != 2} { fail "$inst needs two ends, got $pair" }
        dict set ends $inst $pair
    }
    set count [dict create]
    foreach inst [dict get $item order] {
        if {![dict exists $ends $inst]} { fail "$name: $inst in the order is no device of the group" }
        dict incr count $inst
    }
    foreach inst [dict keys $ends] {
        if {![dict exists $count $inst]} { fail "$name: $inst has no unit in the order" }
    }

    # segments as {top bottom}
    set segments {}
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend segments {VSS VSS} }
    set seen [dict create]
    foreach inst [dict get $item order] {
        dict incr seen $inst
        set k [expr {[dict get $seen $inst] - 1}]
        set n [dict get $count $inst]
        lassign [dict get $ends $inst] first last
        set from [expr {$k == 0 ? $first : "${inst}_$k"}]
        set to [expr {$k == $n - 1 ? $last : "${inst}_[expr {$k + 1}]"}]
        lappend segments [expr {$k % 2 ? [list $to $from] : [list $from $to]}]
    }
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend segments {VSS VSS} }
    foreach segment [lrange $segments [expr {$dummies / 2}] end-[expr {$dummies / 2}]] {
        foreach net $segment {
            if {$net in $supplies} { fail "$name: resistor end on $net" }
        }
    }

    lassign [res_array $name $size [llength $segments]] info heads
    set metal [metal_over $info $heads 1]
    set metal [lsort -integer -index 0 [lsort -integer -index 1 $metal]]
    set columns {}
    foreach {bottom_head top_head} $metal { lappend columns [list $top_head $bottom_head] }
    set centres [lmap column $columns {
        expr {([lindex $column 0 0] + [lindex $column 0 2]) / 2}
    }]
    lassign [dict get $info bbox] bx0 by0 bx1 by1

    # heads of each net at each end
    set at [dict create]
    set levels [dict create]
    foreach segment $segments centre $centres column $columns {
        foreach net $segment level {0 1} {
            if {$net in $supplies} { continue }
            dict lappend at [list $net $level] $centre
            dict set levels $net $level 1
        }
    }

    # nets that leave the group, or join its two ends
    set wanted {}
    dict for {key xs} $at {
        lassign $key net level
        set shared [expr {[dict exists $usage $net] && [dict get $usage $net] > 1}]
        if {$shared || [dict size [dict get $levels $net]] > 1} {
            lappend wanted [list $key [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
        }
    }

    # A pin keeps a little more than the stub pitch from the next, because its pad is wider
    # than a stub. Pins stay off the dummies, which carry the supply stacks.
    set pin_x [dict create]
    set taken {}
    set first_x [lindex $centres [expr {$dummies / 2}]]
    set last_x [lindex $centres end-[expr {$dummies / 2}]]
    foreach entry [lsort -integer -index 1 $wanted] {
        set key [lindex $entry 0]
        set xs [dict get $at $key]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set middle [even [expr {($low + $high) / 2.0}]]
        set found {}
        for {set step 0} {$step < 2000} {incr step} {
            set x [expr {$middle + ($step + 1) / 2 * 2 * ($step % 2 ? 1 : -1)}]
            if {$x < $first_x || $x > $last_x} { continue }
            set free 1
            foreach other $taken {
                if {abs($other - $x) < $stub_pitch + 10} { set free 0; break }
            }
            if {$free} { set found $x; break }
        }
        if {$found eq {}} { fail "$name: no room for the pin of [lindex $key 0]" }
        lappend taken $found
        dict set pin_x $key $found
    }

    # lanes by left edge, nearest the heads first
    set pitch 130
    set lane_of [dict create]
    set lanes {0 0}
    for {set level 0} {$level < 2} {incr level} {
        set spans {}
        dict for {key xs} $at {
            if {[lindex $key 1] != $level} { continue }
            if {[dict exists $pin_x $key]} { lappend xs [dict get $pin_x $key] }
            lappend spans [list $key [expr {[tcl::mathfunc::min {*}$xs] - 38}] [expr {[tcl::mathfunc::max {*}$xs] + 38}]]
        }
        set spans [lsort -integer -index 1 $spans]
        set ends_of {}
        foreach span $spans {
            lassign $span key x0 x1
            set lane 0
            while {$lane < [llength $ends_of] && [lindex $ends_of $lane] + 60 > $x0} { incr lane }
            if {$lane == [llength $ends_of]} { lappend ends_of $x1 } else { lset ends_of $lane $x1 }
            dict set lane_of $key [list $lane $x0 $x1]
        }
        lset lanes $level [llength $ends_of]
    }

    # zones above and below the row, in generator coordinates
    set gap 100
    set top [expr {$by1 + ([lindex $lanes 0] ? $gap + ([lindex $lanes 0] - 1) * $pitch + 80 : 0)}]
    set bottom [expr {$by0 - ([lindex $lanes 1] ? $gap + ([lindex $lanes 1] - 1) * $pitch + 80 : 0)}]
    lassign [inset] x y
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $bottom}]
    set placement [list $x [expr {$y + $by0 - $bottom}] [dict get $info bbox] 0]

    set rects {}
    set pins {}
    dict for {key lane} $lane_of {
        lassign $key net level
        lassign $lane index x0 x1
        set sign [expr {$level == 0 ? 1 : -1}]
        set edge [expr {$level == 0 ? $by1 : $by0}]
        set ly [expr {$edge + $sign * ($gap + $index * $pitch) + $dy}]
        foreach cx [dict get $at $key] {
            set column [lindex $columns [lsearch $centres $cx] $level]
            set hy [expr {($level == 0 ? [lindex $column 1] : [lindex $column 3]) + $dy}]
            set cx [expr {$cx + $dx}]
            lappend rects [list metal1 [expr {$cx - 25}] [expr {min($hy, $ly)}] [expr {$cx + 25}] [expr {max($hy, $ly)}]] \
                [list metal1 [expr {$cx - 32}] [expr {$ly - 32}] [expr {$cx + 32}] [expr {$ly + 32}]] \
                [list via1 [expr {$cx - 26}] [expr {$ly - 26}] [expr {$cx + 26}] [expr {$ly + 26}]]
        }
        lappend rects [list metal2 [expr {$x0 + 6 + $dx}] [expr {$ly - 32}] [expr {$x1 - 6 + $dx}] [expr {$ly + 32}]]
        if {[dict exists $pin_x $key]} {
            set px [expr {[dict get $pin_x $key] + $dx}]
            lappend rects {*}[stack $px $ly m2 m3]
            lappend pins [list $net $px $ly $facing]
        }
    }

    # dummy heads go straight up to the plate
    set content [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $top - $bottom}]]
    foreach segment $segments column $columns {
        foreach net $segment head $column {
            if {$net ni $supplies} { continue }
            lassign $head hx0 hy0 hx1 hy1
            lappend rects {*}[stack [expr {($hx0 + $hx1) / 2 + $dx}] [expr {($hy0 + $hy1) / 2 + $dy}] m1 m4]
        }
    }

    set instances [list [list [dict get $info def] [lindex [dict get $item devices] 0] $placement]]
    return [finish_group $name res $content $rects $pins $instances]
}
