# Resistor and block plans and the guard ring around each group, sourced by lib.tcl

# End dummies of a group from its size, DEFAULT when the size gives none, half at each end
proc lay::end_dummies {name size default} {
    set dummies [expr {[dict exists $size dummies] ? [dict get $size dummies] : $default}]
    if {$dummies % 2 != 0} { fail "$name: dummies must come in pairs, one set at each end" }
    return $dummies
}

# One generator call of COUNT segments of the group's resistor, with its heads as {info heads}
proc lay::res_array {name size count} {
    set device sky130_fd_pr__[res_variant [dict get $size w]]
    set params [dict create w [dict get $size w] l [dict get $size l] nx $count guard 0 snake 0]
    set info [gencell $device $params]
    set heads [layer_rects $info xpolycontact]
    if {[llength $heads] != 2 * $count} {
        fail "$name: found [llength $heads] resistor heads for $count segments"
    }
    return [list $info $heads]
}

# Resistor group: unit segments side by side in one generator call, dummies at both ends.
# Each segment is turned so that a node it shares with the segment before sits on the same
# end, where an m1 link joins the two heads; only the rest of the heads get pins. A series
# group keeps every device in list order, so that a ladder's taps fall between its bits.
proc lay::plan_res {item facing usage} {
    variable supplies
    variable space3
    variable wire3
    if {[dict exists $item order]} { return [plan_units $item $facing $usage] }
    set size [dict get $item size]
    set name [dict get $item name]
    set devices [dict get $item devices]
    if {![dict exists $size n]} { fail "$name has no n" }
    set dummies [end_dummies $name $size 0]
    set flip [dict get $item flip]

    # node sequence of each segment, the second device of a pair running backwards
    set sequences {}
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend sequences {VSS VSS} }
    set index 0
    foreach {inst ends} $devices {
        if {[llength $ends] != 2} { fail "$inst needs two ends, got $ends" }
        lassign $ends first last
        set units [units_of $item $inst]
        set nodes [list $first]
        for {set k 1} {$k < $units} {incr k} { lappend nodes ${inst}_$k }
        lappend nodes $last
        if {![dict get $item series] && ($index + $flip) % 2} { set nodes [lreverse $nodes] }
        for {set k 0} {$k < $units} {incr k} {
            lappend sequences [lrange $nodes $k [expr {$k + 1}]]
        }
        incr index
    }
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend sequences {VSS VSS} }

    # orientation as {top bottom}
    set segments {}
    set previous {}
    foreach pair $sequences {
        lassign $pair a b
        lassign $previous ptop pbottom
        if {$previous ne {} && $a eq $ptop} {
            set segment [list $a $b]
        } elseif {$previous ne {} && $b eq $ptop} {
            set segment [list $b $a]
        } elseif {$previous ne {} && $a eq $pbottom} {
            set segment [list $b $a]
        } elseif {$previous ne {} && $b eq $pbottom} {
            set segment [list $a $b]
        } elseif {$facing eq "up"} {
            set segment [list $a $b]
        } else {
            set segment [list $b $a]
        }
        lappend segments $segment
        set previous $segment
    }

    lassign [res_array $name $size [llength $segments]] info heads
    lassign [inset] x y
    set placement [list $x $y [dict get $info bbox] 0]
    set metal [lmap head [metal_over $info $heads 1] {map_rect $placement $head}]
    set metal [lsort -integer -index 0 [lsort -integer -index 1 $metal]]
    set head_width [expr {[lindex $metal 0 2] - [lindex $metal 0 0]}]
    if {$head_width < 208} { fail "$name: resistor heads too narrow for two stubs" }

    # heads come in columns: bottom first, then top
    set columns {}
    foreach {bottom_head top_head} $metal { lappend columns [list $top_head $bottom_head] }

    # chains of equal nodes along each end, joined by m1 links
    set count [llength $segments]
    set chains {}
    set per_net [dict create]
    set rects {}
    for {set level 0} {$level < 2} {incr level} {
        for {set k 0} {$k < $count} {incr k} {
            set net [lindex $segments $k $level]
            if {$k > 0 && [lindex $segments [expr {$k - 1}] $level] eq $net} {
                lset chains end 3 $k
                lassign [lindex $columns [expr {$k - 1}] $level] qx0 qy0 qx1 qy1
                lassign [lindex $columns $k $level] hx0 hy0 hx1 hy1
                lappend rects [list metal1 [expr {$qx1 - 40}] [expr {max($qy0, $hy0)}] [expr {$hx0 + 40}] [expr {min($qy1, $hy1)}]]
            } else {
                lappend chains [list $net $level $k $k]
                dict incr per_net $net
            }
        }
    }

    # stub offsets: top heads on the left, bottom heads on the right, swapped in the right
    # half of the group and in a mirrored group
    set middle [expr {($count - 1) / 2.0}]
    set pins {}
    set stubs [dict create]
    foreach chain $chains {
        lassign $chain net level first last
        if {$net in $supplies} { continue }
        set local [expr {![dict exists $usage $net] || [dict get $usage $net] < 2}]
        if {$local && $last > $first && [dict get $per_net $net] == 1} { continue }
        set best $first
        for {set k $first} {$k <= $last} {incr k} {
            if {abs($k - $middle) < abs($best - $middle)} { set best $k }
        }
        lassign [lindex $columns $best $level] hx0 hy0 hx1 hy1
        set left [expr {($level == 0) != ($flip != ($best > $middle))}]
        set px [expr {$left ? $hx0 + 40 : $hx1 - 40}]
        set py [expr {($hy0 + $hy1) / 2}]
        lappend rects {*}[stack $px $py m1 m3]
        lappend pins [list $net $px $py $facing]
        dict set stubs [list $best $level] $px
    }

    # supply heads strap up to the plate, clear of a stub that runs past them
    foreach chain $chains {
        lassign $chain net level first last
        if {$net ni $supplies} { continue }
        if {$net ne "VSS"} { fail "$name: resistor end on $net" }
        for {set k $first} {$k <= $last} {incr k} {
            lassign [lindex $columns $k $level] hx0 hy0 hx1 hy1
            set x0 [expr {$hx0 + 20}]
            set x1 [expr {$hx1 - 20}]
            set other [list $k [expr {1 - $level}]]
            set crosses [expr {($level == 0) == ($facing eq "up")}]
            if {$crosses && [dict exists $stubs $other]} {
                set keep [expr {$wire3 / 2 + $space3 + 40}]
                set sx [dict get $stubs $other]
                if {$sx > ($hx0 + $hx1) / 2} { set x1 [expr {$sx - $keep}] } else { set x0 [expr {$sx + $keep}] }
            }
            lappend rects {*}[long_stack $x0 $x1 [expr {($hy0 + $hy1) / 2}] m1 m4]
        }
    }
    set content [map_rect $placement [dict get $info bbox]]
    set instances [list [list [dict get $info def] [lindex $devices 0] $placement]]
    return [finish_group $name res $content $rects $pins $instances]
}

# Guard ring, taps on its sides up to the plate, and the slot around it all
proc lay::finish_group {name kind content rects pins instances} {
    variable ring_side
    variable ring_end
    variable well_over
    variable tap_pitch
    lassign $content x0 y0 x1 y1
    set rx0 [expr {$x0 - $ring_side - 17}]
    set rx1 [expr {$x1 + $ring_side + 17}]
    set ry0 [expr {$y0 - $ring_end - 17}]
    set ry1 [expr {$y1 + $ring_end + 17}]
    if {($rx1 - $rx0) % 2} { incr rx1 }
    if {($ry1 - $ry0) % 2} { incr ry1 }
    set outer [expr {17 + $well_over}]
    set slot [list 0 0 [expr {$rx1 + $outer}] [expr {$ry1 + $outer}]]
    if {[expr {$rx0 - $outer}] != 0 || [expr {$ry0 - $outer}] != 0} {
        fail "$name: ring misplaced in its slot"
    }
    set span [expr {$ry1 - $ry0 - 400}]
    set taps [expr {max(1, $span / $tap_pitch + 1)}]
    for {set i 0} {$i < $taps} {incr i} {
        set ty [expr {$taps == 1 ? ($ry0 + $ry1) / 2 : $ry0 + 200 + $i * $span / ($taps - 1)}]
        foreach tx [list $rx0 $rx1] {
            lappend rects {*}[stack $tx $ty m1 m4]
        }
    }
    if {$kind eq "pmos"} {
        lappend rects [list nwell [expr {$rx0 - $outer}] [expr {$ry0 - $outer}] \
                           [expr {$rx1 + $outer}] [expr {$ry1 + $outer}]]
    }
    dict create kind group w [lindex $slot 2] h [lindex $slot 3] rects $rects pins $pins \
        instances $instances ring [list $kind $rx0 $ry0 $rx1 $ry1] \
        plate [list [plate_net $kind] {*}$slot]
}

proc lay::plan_block {item} {
    variable cells
    variable supplies
    set info [dict get $cells [dict get $item cell]]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set connections [dict get $item connections]
    set pins {}
    foreach port [dict get $info ports] {
        if {![dict exists $connections $port]} {
            fail "[dict get $item name]: port $port left open"
        }
        set net [dict get $connections $port]
        if {$port in $supplies || $net in $supplies} {
            if {$net ne $port} { fail "[dict get $item name]: $port joined to $net" }
            continue
        }
        lappend pins [list $net [expr {[dict get $info ports_x $port] - $bx0}] [expr {$by1 - $by0 - 100}] up]
    }
    foreach port [dict keys $connections] {
        if {$port ni [dict get $info ports]} { fail "[dict get $item cell] has no port $port" }
    }
    dict create kind block w [expr {$bx1 - $bx0}] h [expr {$by1 - $by0}] rects {} pins $pins \
        instances [list [list [dict get $item cell] [dict get $item name] [list 0 0 [dict get $info bbox] 0]]] \
        bands [dict get $info bands]
}
