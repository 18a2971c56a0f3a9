# Via stacks, device kinds and transistor plans, sourced by lib.tcl

# Via stacks, returned as rectangles {layer x0 y0 x1 y1}

proc lay::stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set bottom [lsearch $order $from]
    set top [lsearch $order $to]
    set pads {m1 {metal1 64} m2 {metal2 76} m3 {metal3 76}}
    set cuts {1 {mcon 34} 2 {via1 52} 3 {via2 56} 4 {via3 64}}
    set rects {}
    for {set level $bottom} {$level <= $top} {incr level} {
        set name [lindex $order $level]
        if {[dict exists $pads $name]} {
            lassign [dict get $pads $name] layer size
            set h [expr {$size / 2}]
            set v $h
            # an m3 pad under via3 has nothing else on m3 to reach the minimum area
            if {$name eq "m3" && $to eq "m4"} { set v 65 }
            lappend rects [list $layer [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]]
        }
        if {$level > $bottom} {
            lassign [dict get $cuts $level] layer size
            set h [expr {$size / 2}]
            lappend rects [list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
    }
    return $rects
}

# A stack stretched along x from x0 to x1, for supply straps with many cuts
proc lay::long_stack {x0 x1 y from to} {
    if {$x1 - $x0 < 96} { fail "no room for a supply strap from $x0 to $x1" }
    set order {m1 m2 m3 m4}
    set bottom [lsearch $order $from]
    set top [lsearch $order $to]
    set pads {m1 {metal1 32} m2 {metal2 38} m3 {metal3 38}}
    set cuts {1 {via1 26} 2 {via2 28} 3 {via3 32}}
    set rects {}
    for {set level $bottom} {$level <= $top} {incr level} {
        set name [lindex $order $level]
        if {[dict exists $pads $name]} {
            lassign [dict get $pads $name] layer h
            if {$name eq "m3"} { set h [expr {max($h, 4800 / ($x1 - $x0) + 1)}] }
            lappend rects [list $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]]
        }
        if {$level > $bottom} {
            lassign [dict get $cuts $level] layer h
            lappend rects [list $layer [expr {$x0 + 12}] [expr {$y - $h}] [expr {$x1 - 12}] [expr {$y + $h}]]
        }
    }
    return $rects
}

# Device kinds

proc lay::kind_of {device} {
    switch -glob -- $device {
        nfet_* { return nmos }
        pfet_* { return pmos }
        res_high_po { return res }
        cap_mim_m3_1 { return cap }
        default { fail "unsupported device $device" }
    }
}

proc lay::plate_net {kind} {
    expr {$kind eq "pmos" ? "VDD" : "VSS"}
}

proc lay::res_variant {w} {
    set names {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {width suffix} $names {
        if {abs($w - $width) < 0.001} { return res_high_po_$suffix }
    }
    fail "res_high_po has no generator of width $w"
}

proc lay::map_x {placement value} {
    lassign $placement x y bbox mirror
    lassign $bbox bx0 by0 bx1 by1
    if {$mirror} { return [expr {$x + $bx1 - $value}] }
    return [expr {$x - $bx0 + $value}]
}

proc lay::map_y {placement value} {
    lassign $placement x y bbox mirror
    return [expr {$y - [lindex $bbox 1] + $value}]
}

proc lay::map_rect {placement rect} {
    lassign $rect x0 y0 x1 y1
    set a [map_x $placement $x0]
    set b [map_x $placement $x1]
    list [expr {min($a, $b)}] [map_y $placement $y0] [expr {max($a, $b)}] [map_y $placement $y1]
}

proc lay::inset {} {
    variable ring_side
    variable ring_end
    variable well_over
    list [expr {$ring_side + 34 + $well_over}] [expr {$ring_end + 34 + $well_over}]
}

# Item plans. A plan holds everything an item draws, relative to the lower left corner of its
# slot: instances, rectangles, the guard ring, the metal4 plate and the pins left to route.

proc lay::mos_params {size} {
    set nf [expr {[dict exists $size nf] ? [dict get $size nf] : 1}]
    dict create w [dict get $size w] l [dict get $size l] nf $nf guard 0 topc 1 botc 0
}

proc lay::mos_geometry {info nf} {
    set contacts [layer_rects $info ndiffc pdiffc]
    set pads [layer_rects $info polycont]
    if {[llength $contacts] != $nf + 1 || [llength $pads] != $nf} {
        fail "[dict get $info def]: found [llength $contacts] diffusion columns and\
              [llength $pads] gate pads for nf = $nf"
    }
    dict create columns [metal_over $info $contacts] pads [metal_over $info $pads]
}

# Transistors: gate bar on m1 across the top pads, source bar low and drain bar high on m2
# (split left and right for nf = 1 where the columns leave room). A source on the ring's supply
# gets a comb of m2 fingers over its columns and a strip of via2 and via3 up to the plate
# instead of a pin. A device of several units is drawn as that many devices side by side.
proc lay::plan_mos {item facing} {
    variable alloc_min
    variable device_gap
    variable pad1
    variable via1
    variable pad2
    variable wire3
    variable space3
    variable supplies
    set size [dict get $item size]
    set name [dict get $item name]
    set kind [kind_of [dict get $size device]]
    set plate [plate_net $kind]
    set params [mos_params $size]
    set nf [dict get $params nf]
    if {$nf > 1 && [dict get $size l] < 0.26} {
        fail "$name: l below 0.26 with nf > 1 puts gate contacts on both ends"
    }
    set info [gencell sky130_fd_pr__[dict get $size device] $params]
    set geometry [mos_geometry $info $nf]

    # At l = 0.15 the two columns of a single finger are too close for split bars, so such a
    # device takes the two bars of a multi-finger one.
    set centers [lmap c [dict get $geometry columns] {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]
    set room [expr {$nf == 1 && [lindex $centers 1] - [lindex $centers 0] - $pad2 >= 28}]
    set devices {}
    foreach {inst terminals} [dict get $item devices] {
        set count [units_of $item $inst]
        if {$count == 1} {
            lappend devices $inst $terminals
            continue
        }
        for {set k 1} {$k <= $count} {incr k} { lappend devices ${inst}_$k $terminals }
    }
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set alloc [even [expr {max($width, $alloc_min)}]]
    set margin [expr {($alloc - $width) / 2}]
    set h1 [expr {$pad1 / 2}]
    set v1 [expr {$via1 / 2}]
    set h2 [expr {$pad2 / 2}]
    set w3 [expr {$wire3 / 2}]
    lassign [inset] x y
    set content {}
    set rects {}
    set pins {}
    set instances {}

    set index 0
    set previous_source ""
    foreach {inst terminals} $devices {
        set split $room
        if {[llength $terminals] != 3} { fail "$inst needs d g s, got $terminals" }
        lassign $terminals drain gate source
        if {$drain in $supplies} { fail "$inst: drain on $drain, list the supply as the source" }
        set mirror [expr {($index + [dict get $item flip]) % 2}]
        set a0 $x
        set a1 [expr {$x + $alloc}]
        set placement [list [expr {$x + $margin}] $y [dict get $info bbox] $mirror]
        lappend instances [list [dict get $info def] $inst $placement]

        set columns [lsort -integer -index 0 [lmap column [dict get $geometry columns] {
            map_rect $placement $column
        }]]
        set top [tcl::mathfunc::min {*}[lmap c $columns {lindex $c 3}]]
        set bottom [tcl::mathfunc::max {*}[lmap c $columns {lindex $c 1}]]
        set upper [list [expr {$top - 4 - $pad2}] [expr {$top - 4}]]
        set lower [list [expr {$bottom + 4}] [expr {$bottom + 4 + $pad2}]]

        # column roles, kept symmetric when mirrored
        set shift [expr {$mirror ? $nf : 0}]
        set roles {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend roles [expr {($i + $shift) % 2 == 0 ? "s" : "d"}]
        }
        set centers [lmap c $columns {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]

        # A single short finger too narrow for two bars keeps split bars, with its vias moved
        # outward, because pads on the contacts themselves would sit closer than the metal spacing.
        set pitch [expr {[lindex $centers 1] - [lindex $centers 0]}]
        if {!$split && $nf == 1 && $pitch - $pad2 > 0 && [lindex $upper 0] - [lindex $lower 1] < 28} {
            set nudge [expr {(28 + $pad2 - $pitch + 1) / 2}]
            set centers [list [expr {[lindex $centers 0] - $nudge}] [expr {[lindex $centers 1] + $nudge}]]
            set split 1
        }
        if {!$split && [lindex $upper 0] - [lindex $lower 1] < 28} {
            fail "$inst: w too small for two bars"
        }
        set bars [dict create d $upper s [expr {$split ? $upper : $lower}]]

        # straps
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [lindex $centers $i]
            lassign [dict get $bars [lindex $roles $i]] y0 y1
            set cy [expr {($y0 + $y1) / 2}]
            lappend rects [list metal1 [expr {$cx - $h1}] [expr {$cy - $h1}] [expr {$cx + $h1}] [expr {$cy + $h1}]]
            lappend rects [list via1 [expr {$cx - $v1}] [expr {$cy - $v1}] [expr {$cx + $v1}] [expr {$cy + $v1}]]
            if {$split && $i == 0} { lappend rects [list metal2 $a0 $y0 [expr {$cx + $h2}] $y1] }
            if {$split && $i == 1} { lappend rects [list metal2 [expr {$cx - $h2}] $y0 $a1 $y1] }
        }
        if {!$split} {
            lappend rects [list metal2 $a0 [lindex $upper 0] $a1 [lindex $upper 1]] \
                [list metal2 $a0 [lindex $lower 0] $a1 [lindex $lower 1]]
        }

        # diffusion stubs at the ends of the allocation, mirrored with the device
        set ends [expr {$mirror ? {d s} : {s d}}]
        foreach role $ends sx [list [expr {$a0 + $h2}] [expr {$a1 - $h2}]] {
            dict set stub_x $role $sx
        }
        set dx [dict get $stub_x d]
        set dy [expr {([lindex $upper 0] + [lindex $upper 1]) / 2}]
        lappend rects {*}[stack $dx $dy m2 m3]
        lappend pins [list $drain $dx $dy $facing]

        set sx [dict get $stub_x s]
        set sy [expr {([lindex [dict get $bars s] 0] + [lindex [dict get $bars s] 1]) / 2}]
        set supply [expr {$source in $supplies}]
        if {$supply && $source ne $plate} { fail "$inst: source on $source inside a $kind ring" }

        # comb fingers over the source columns of a supply, each with a column of via1 cuts;
        # they stop well short of the drain bar to keep its capacitance down
        if {$supply} {
            set finger_top [expr {$split ? [lindex $upper 1] : [lindex $upper 0] - 100}]
            set finger_bottom [lindex $lower 0]
            for {set i 0} {$i <= $nf} {incr i} {
                if {[lindex $roles $i] ne "s" || $finger_top - $finger_bottom < $pad2 + 24} { continue }
                set cx [lindex $centers $i]
                lappend rects [list metal2 [expr {$cx - $h2}] $finger_bottom [expr {$cx + $h2}] $finger_top] \
                    [list metal1 [expr {$cx - $h1}] [expr {$finger_bottom + 6}] [expr {$cx + $h1}] [expr {$finger_top - 6}]] \
                    [list via1 [expr {$cx - $v1}] [expr {$finger_bottom + 12}] [expr {$cx + $v1}] [expr {$finger_top - 12}]]
            }
        }

        # neighbours on one source net share their source bars, so that a pair's
        # differential current does not detour through its stubs and track
        if {!$split && $source eq $previous_source} {
            lappend rects [list metal2 [expr {$a0 - $device_gap}] [lindex $lower 0] $a0 [lindex $lower 1]]
        }
        set previous_source [expr {$split ? "" : $source}]

        if {!$supply} {
            lappend rects {*}[stack $sx $sy m2 m3]
            lappend pins [list $source $sx $sy $facing]
        } else {
            if {$split} {
                lappend rects {*}[stack $sx $sy m2 m4]
            } else {
                # the strip keeps clear of the drain stub
                set keep [expr {$w3 + $space3 + 10}]
                set s0 [expr {$dx < $sx ? $dx + $keep : $a0}]
                set s1 [expr {$dx < $sx ? $a1 : $dx - $keep}]
                if {$s1 - $s0 < $pad2 + 24} { fail "$inst: no room for a supply strip" }
                lappend rects {*}[long_stack $s0 $s1 $sy m2 m4]
            }
        }

        # gate bar, and the gate's pin unless it is tied to the drain or the plate
        set pads [lmap pad [dict get $geometry pads] {map_rect $placement $pad}]
        set gate_bottom [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 1}]]
        if {$gate_bottom - [lindex $upper 1] < 28} { fail "$inst: gate pads too close to the bars" }
        set gate_y [expr {$gate_bottom + 34}]
        lappend rects [list metal1 $a0 $gate_bottom $a1 [expr {$gate_bottom + 68}]]
        set gx [even [expr {($a0 + $a1) / 2.0}]]
        if {$gate eq $drain} {
            lappend rects [list metal1 [expr {$dx - $h1}] [expr {$gate_y - $h1}] [expr {$dx + $h1}] [expr {$gate_y + $h1}]] \
                [list via1 [expr {$dx - $v1}] [expr {$gate_y - $v1}] [expr {$dx + $v1}] [expr {$gate_y + $v1}]] \
                [list metal2 [expr {$dx - $h2}] $dy [expr {$dx + $h2}] [expr {$gate_y + $h2}]]
        } elseif {$gate eq $plate} {
            lappend rects {*}[stack $gx $gate_y m1 m4]
        } else {
            lappend rects {*}[stack $gx $gate_y m1 m3]
            lappend pins [list $gate $gx $gate_y up]
        }

        set top_edge [expr {max([map_y $placement $by1], $gate_y + $h2)}]
        set content [merge_box $content [list $a0 $y $a1 $top_edge]]
        set x [expr {$a1 + $device_gap}]
        incr index
    }
    return [finish_group $name $kind $content $rects $pins $instances]
}
