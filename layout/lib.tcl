# Row-and-channel placer and router for the lucid-gmc analog cells (Magic, sky130A)

if {[namespace exists lay]} { return }

namespace eval lay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build runs layout mag]
    variable gds  [file join $root build gds]

    # Geometry in Magic internal units (5 nm)
    variable via1   52
    variable pad1   64
    variable via2   56
    variable pad2   76
    variable wire3  68
    variable mcon   34
    variable track_pitch 120
    variable stub_pitch  130
    variable alloc_min   340
    variable device_gap  120
    variable group_gap   360
    variable ring_side   160
    variable ring_end    110
    variable well_over    36
    variable channel_margin 100

    variable cells {}
    variable gencells {}
    variable depth 0
}

proc lay::fail {message} {
    error "layout: $message"
}

proc lay::rect {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
    extend [list $x0 $y0 $x1 $y1]
}

proc lay::extend {rect} {
    variable state
    dict set state bbox [merge_box [dict get $state bbox] $rect]
}

proc lay::even {value} {
    expr {2 * int(round($value / 2.0))}
}

# Sizes file

proc lay::sizes {} {
    variable root
    variable sizes_cache
    if {![info exists sizes_cache]} {
        set path [file join $root design ref_ota.sizes.tcl]
        if {[info exists ::env(SIZES)]} { set path [file join $root $::env(SIZES)] }
        if {![file readable $path]} { fail "cannot read $path" }
        set interp [interp create -safe]
        $interp invokehidden source $path
        set sizes_cache [$interp eval {set sizes}]
        interp delete $interp
    }
    return $sizes_cache
}

proc lay::size_of {cell group} {
    set all [sizes]
    if {![dict exists $all $cell $group]} { fail "no size for $cell $group" }
    set entry [dict get $all $cell $group]
    foreach key {device w l} {
        if {![dict exists $entry $key]} { fail "$cell $group has no $key" }
    }
    return $entry
}

# Gencell cache

proc lay::read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    set bbox {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "checkpaint" || $layer eq "properties" || $layer eq "labels"} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
            if {$bbox eq {}} {
                set bbox [list $x0 $y0 $x1 $y1]
            } else {
                lassign $bbox bx0 by0 bx1 by1
                set bbox [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                              [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
            }
        }
    }
    if {$bbox eq {}} { fail "no geometry in $path" }
    return [dict create layers $layers bbox $bbox]
}

proc lay::gencell {device params} {
    variable gencells
    variable work
    variable state
    set key [list $device $params]
    if {[dict exists $gencells $key]} { return [dict get $gencells $key] }

    load lay_scratch
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    magic::gencell sky130::$device scratch_device {*}[dict merge $defaults $params]
    set def [instance list celldef scratch_device]
    select cell scratch_device
    delete
    file mkdir $work
    load $def
    cellname filepath $def $work
    save
    load [dict get $state cell]

    set info [read_mag [file join $work $def.mag]]
    dict set info def $def
    dict set gencells $key $info
    return $info
}

proc lay::layer_rects {info args} {
    set rects {}
    foreach layer $args {
        if {[dict exists $info layers $layer]} {
            lappend rects {*}[dict get $info layers $layer]
        }
    }
    return [lsort -integer -index 0 $rects]
}

proc lay::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# Metal1 around each contact of a device, as {x0 y0 x1 y1} per contact
proc lay::metal_over {info contacts} {
    set metal [layer_rects $info metal1]
    set result {}
    foreach contact $contacts {
        set union $contact
        foreach piece $metal {
            if {[overlaps $piece $contact]} {
                lassign $union ux0 uy0 ux1 uy1
                lassign $piece px0 py0 px1 py1
                set union [list [expr {min($ux0, $px0)}] [expr {min($uy0, $py0)}] \
                               [expr {max($ux1, $px1)}] [expr {max($uy1, $py1)}]]
            }
        }
        lappend result $union
    }
    return $result
}

# Cell state

# cell NAME PORTS BODY draws one cell. Run as Magic's script it writes build/gds/NAME.gds and
# quits, with status 1 on any error so that Magic never waits at its console.
proc lay::cell {cell ports body} {
    variable depth
    variable state
    if {[catch {
        if {[lsearch [cellname list allcells] lay_scratch] < 0} {
            cellname create lay_scratch
        }
        if {[lsearch [cellname list allcells] $cell] >= 0} { fail "cell $cell drawn twice" }
        cellname create $cell
        load $cell
        set state [dict create cell $cell ports $ports rows {} pins {} bbox {}]
        uplevel 1 $body
        finish
        if {$depth == 0} { write_gds }
    } message]} {
        puts stderr $message
        exit 1
    }
    if {$depth == 0} { quit -noprompt }
}

# Draw the cells that this one instantiates, from their own scripts, without writing them
proc lay::use {args} {
    variable depth
    variable cells
    set here [file dirname [file normalize [info script]]]
    foreach cell $args {
        if {[dict exists $cells $cell]} { continue }
        incr depth
        set failed [catch {uplevel #0 [list source [file join $here $cell.tcl]]} message]
        incr depth -1
        if {$failed} { error $message }
    }
}

proc lay::row {} {
    variable state
    dict lappend state rows {}
}

proc lay::add_item {item} {
    variable state
    set rows [dict get $state rows]
    if {[llength $rows] == 0} { fail "group before the first lay::row" }
    set last [expr {[llength $rows] - 1}]
    set current [lindex $rows $last]
    lappend current $item
    dict set state rows [lreplace $rows $last $last $current]
}

# group NAME {INST {d g s} ...} for transistors, {INST {a b} ...} for resistors of n units
proc lay::group {name devices} {
    variable state
    set size [size_of [dict get $state cell] $name]
    add_item [dict create kind group name $name devices $devices size $size]
}

proc lay::block {inst cell connections} {
    variable cells
    if {![dict exists $cells $cell]} { fail "block $cell is not drawn yet" }
    add_item [dict create kind block name $inst cell $cell connections $connections]
}

# Pins: a point on a net where an m3 stub starts and runs up to the channel above

proc lay::pin {row net x y} {
    variable state
    dict lappend state pins [list $row $net $x $y]
}

proc lay::via_stack {x y {bottom m1}} {
    variable via1
    variable pad1
    variable via2
    variable pad2
    variable mcon
    set h1 [expr {$pad1 / 2}]
    set v1 [expr {$via1 / 2}]
    set h2 [expr {$pad2 / 2}]
    set v2 [expr {$via2 / 2}]
    if {$bottom eq "li"} {
        set c [expr {$mcon / 2}]
        rect mcon [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    if {$bottom ne "m2"} {
        rect metal1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
        rect via1 [expr {$x - $v1}] [expr {$y - $v1}] [expr {$x + $v1}] [expr {$y + $v1}]
    }
    rect metal2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]
    rect via2 [expr {$x - $v2}] [expr {$y - $v2}] [expr {$x + $v2}] [expr {$y + $v2}]
}

# Device kinds

proc lay::kind_of {device} {
    switch -glob -- $device {
        nfet_* { return nmos }
        pfet_* { return pmos }
        res_high_po { return res }
        default { fail "unsupported device $device" }
    }
}

proc lay::res_variant {w} {
    set names {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {width suffix} $names {
        if {abs($w - $width) < 0.001} { return res_high_po_$suffix }
    }
    fail "res_high_po has no generator of width $w"
}

# Place a cell with its bbox lower-left at (x, y), mirrored left to right if asked
proc lay::place {def inst bbox x y mirror} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $def
    identify $inst
    if {$mirror} { sideways }
    lassign $bbox bx0 by0 bx1 by1
    lassign [box values] sx0 sy0 sx1 sy1
    if {$sx0 != $x || $sy0 != $y || $sx1 - $sx0 != $bx1 - $bx0 || $sy1 - $sy0 != $by1 - $by0} {
        fail "$inst landed at {$sx0 $sy0 $sx1 $sy1}, expected its bbox at $x $y"
    }
    extend [list $sx0 $sy0 $sx1 $sy1]
    return [list $x $y $bbox $mirror]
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

# Transistor with its straps: gate bar on m1 across the top pads, source and drain bars on m2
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

proc lay::draw_mos {item row x y} {
    variable alloc_min
    variable device_gap
    variable pad1
    variable via1
    variable pad2
    set size [dict get $item size]
    set device sky130_fd_pr__[dict get $size device]
    set params [mos_params $size]
    set nf [dict get $params nf]
    if {$nf > 1 && [dict get $size l] < 0.26} {
        fail "[dict get $item name]: l below 0.26 with nf > 1 puts gate contacts on both ends"
    }
    set info [gencell $device $params]
    set geometry [mos_geometry $info $nf]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set alloc [even [expr {max($width, $alloc_min)}]]
    set margin [expr {($alloc - $width) / 2}]
    set h1 [expr {$pad1 / 2}]
    set v1 [expr {$via1 / 2}]
    set h2 [expr {$pad2 / 2}]

    set index 0
    set content {}
    foreach {inst terminals} [dict get $item devices] {
        if {[llength $terminals] != 3} { fail "$inst needs d g s, got $terminals" }
        lassign $terminals drain gate source
        set net [dict create s $source d $drain]
        set mirror [expr {$index % 2}]
        set a0 $x
        set a1 [expr {$x + $alloc}]
        set placement [place [dict get $info def] $inst [dict get $info bbox] \
                           [expr {$x + $margin}] $y $mirror]

        set columns [lsort -integer -index 0 [lmap column [dict get $geometry columns] {
            map_rect $placement $column
        }]]
        set top [tcl::mathfunc::min {*}[lmap c $columns {lindex $c 3}]]
        set bottom [tcl::mathfunc::max {*}[lmap c $columns {lindex $c 1}]]
        set upper [list [expr {$top - 4 - $pad2}] [expr {$top - 4}]]
        set lower [list [expr {$bottom + 4}] [expr {$bottom + 4 + $pad2}]]
        if {$nf > 1 && [lindex $upper 0] - [lindex $lower 1] < 28} {
            fail "$inst: w too small for two bars"
        }

        # column roles, kept symmetric when mirrored
        set shift [expr {$mirror ? $nf : 0}]
        set roles {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend roles [expr {($i + $shift) % 2 == 0 ? "s" : "d"}]
        }
        set bars [dict create d $upper s [expr {$nf == 1 ? $upper : $lower}]]
        set centers [lmap c $columns {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]
        if {$nf == 1 && [lindex $centers 1] - [lindex $centers 0] - $pad2 < 28} {
            fail "$inst: l too short for split bars"
        }

        # straps
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [lindex $centers $i]
            lassign [dict get $bars [lindex $roles $i]] y0 y1
            set cy [expr {($y0 + $y1) / 2}]
            rect metal1 [expr {$cx - $h1}] [expr {$cy - $h1}] [expr {$cx + $h1}] [expr {$cy + $h1}]
            rect via1 [expr {$cx - $v1}] [expr {$cy - $v1}] [expr {$cx + $v1}] [expr {$cy + $v1}]
            if {$nf == 1 && $i == 0} { rect metal2 $a0 $y0 [expr {$cx + $h2}] $y1 }
            if {$nf == 1 && $i == 1} { rect metal2 [expr {$cx - $h2}] $y0 $a1 $y1 }
        }
        if {$nf > 1} {
            rect metal2 $a0 [lindex $upper 0] $a1 [lindex $upper 1]
            rect metal2 $a0 [lindex $lower 0] $a1 [lindex $lower 1]
        }

        # stubs: diffusion at both ends of the allocation, gate in the middle
        set left [lindex $roles 0]
        set right [expr {$left eq "s" ? "d" : "s"}]
        foreach role [list $left $right] sx [list [expr {$a0 + $h2}] [expr {$a1 - $h2}]] {
            lassign [dict get $bars $role] y0 y1
            set sy [expr {($y0 + $y1) / 2}]
            via_stack $sx $sy m2
            pin $row [dict get $net $role] $sx $sy
        }

        set pads [lmap pad [dict get $geometry pads] {map_rect $placement $pad}]
        set gate_bottom [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 1}]]
        if {$gate_bottom - [lindex $upper 1] < 28} { fail "$inst: gate pads too close to the bars" }
        set gate_y [expr {$gate_bottom + 34}]
        rect metal1 $a0 $gate_bottom $a1 [expr {$gate_bottom + 68}]
        set gx [even [expr {($a0 + $a1) / 2.0}]]
        via_stack $gx $gate_y
        pin $row $gate $gx $gate_y

        set top_edge [expr {max([map_y $placement $by1], $gate_y + $h2)}]
        set content [merge_box $content [list $a0 $y $a1 $top_edge]]
        set x [expr {$a1 + $device_gap}]
        incr index
    }
    return $content
}

proc lay::merge_box {a b} {
    if {$a eq {}} { return $b }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
}

# Resistor group: unit segments side by side in one generator call, dummies at both ends
proc lay::draw_res {item row x y} {
    set size [dict get $item size]
    set name [dict get $item name]
    set devices [dict get $item devices]
    if {![dict exists $size n]} { fail "$name has no n" }
    set units [dict get $size n]
    set dummies [expr {[dict exists $size dummies] ? [dict get $size dummies] : 0}]
    if {$dummies % 2 != 0} { fail "$name: dummies must come in pairs, one set at each end" }

    # segment list as {top bottom}
    set segments {}
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend segments {VSS VSS} }
    foreach {inst ends} $devices {
        if {[llength $ends] != 2} { fail "$inst needs two ends, got $ends" }
        lassign $ends first last
        set nodes [list $first]
        for {set k 1} {$k < $units} {incr k} { lappend nodes ${inst}_$k }
        lappend nodes $last
        for {set k 0} {$k < $units} {incr k} {
            lappend segments [list [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]]]
        }
    }
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend segments {VSS VSS} }

    set device sky130_fd_pr__[res_variant [dict get $size w]]
    set params [dict create w [dict get $size w] l [dict get $size l] nx [llength $segments] \
                    guard 0 snake 0]
    set info [gencell $device $params]
    set heads [layer_rects $info xpolycontact]
    if {[llength $heads] != 2 * [llength $segments]} {
        fail "$name: found [llength $heads] resistor heads for [llength $segments] segments"
    }
    set placement [place [dict get $info def] $name [dict get $info bbox] $x $y 0]
    set metal [lmap head [metal_over $info $heads] {map_rect $placement $head}]
    set metal [lsort -integer -index 0 [lsort -integer -index 1 $metal]]

    # heads come in columns: bottom first, then top
    set head_width [expr {[lindex $metal 0 2] - [lindex $metal 0 0]}]
    if {$head_width < 208} { fail "$name: resistor heads too narrow for two stubs" }
    foreach segment $segments {bottom_head top_head} $metal {
        lassign $segment top_net bottom_net
        lassign $top_head tx0 ty0 tx1 ty1
        lassign $bottom_head ux0 uy0 ux1 uy1
        set px [expr {$tx0 + 40}]
        set py [expr {($ty0 + $ty1) / 2}]
        via_stack $px $py
        pin $row $top_net $px $py
        set px [expr {$ux1 - 40}]
        set py [expr {($uy0 + $uy1) / 2}]
        via_stack $px $py
        pin $row $bottom_net $px $py
    }
    lassign [map_rect $placement [dict get $info bbox]] cx0 cy0 cx1 cy1
    return [list $cx0 $cy0 $cx1 $cy1]
}

# Guard ring around a group, tapped by a stub at its top left
proc lay::ring {row content kind} {
    variable ring_side
    variable ring_end
    variable well_over
    lassign $content x0 y0 x1 y1
    set rx0 [expr {$x0 - $ring_side - 17}]
    set rx1 [expr {$x1 + $ring_side + 17}]
    set ry0 [expr {$y0 - $ring_end - 17}]
    set ry1 [expr {$y1 + $ring_end + 17}]
    if {($rx1 - $rx0) % 2} { incr rx1 }
    if {($ry1 - $ry0) % 2} { incr ry1 }
    if {$kind eq "pmos"} {
        set params [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        set net VDD
    } else {
        set params [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
        set net VSS
    }
    set cx [expr {($rx0 + $rx1) / 2}]
    set cy [expr {($ry0 + $ry1) / 2}]
    box values ${cx}i ${cy}i ${cx}i ${cy}i
    sky130::guard_ring [expr {($rx1 - $rx0) * 0.005}] [expr {($ry1 - $ry0) * 0.005}] $params

    # the kit's ring procedure also sets FIXED_BBOX on the cell, which would be written out
    # as a boundary around the last ring drawn
    property FIXED_BBOX {}
    if {$kind eq "pmos"} {
        rect nwell [expr {$rx0 - 17 - $well_over}] [expr {$ry0 - 17 - $well_over}] \
            [expr {$rx1 + 17 + $well_over}] [expr {$ry1 + 17 + $well_over}]
    }
    set px [expr {$rx0 + 40}]
    via_stack $px $ry1 li
    pin $row $net $px $ry1
    set outer [expr {17 + $well_over}]
    set edge [list [expr {$rx0 - $outer}] [expr {$ry0 - $outer}] [expr {$rx1 + $outer}] [expr {$ry1 + $outer}]]
    extend $edge
    return $edge
}

proc lay::draw_block {item row x y} {
    variable cells
    set info [dict get $cells [dict get $item cell]]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set placement [place [dict get $item cell] [dict get $item name] [dict get $info bbox] $x $y 0]
    set ports [dict get $info ports]
    foreach {port net} [dict get $item connections] {
        if {![dict exists $info lanes $port]} { fail "[dict get $item cell] has no port $port" }
        set lx [map_x $placement [dict get $info lanes $port]]
        pin $row $net $lx [expr {[map_y $placement $by1] - 100}]
    }
    foreach port $ports {
        if {![dict exists [dict get $item connections] $port]} {
            fail "[dict get $item name]: port $port left open"
        }
    }
    map_rect $placement [dict get $info bbox]
}

# Placement, channels and lanes

proc lay::inset {} {
    variable ring_side
    variable ring_end
    variable well_over
    list [expr {$ring_side + 34 + $well_over}] [expr {$ring_end + 34 + $well_over}]
}

proc lay::finish {} {
    variable state
    variable group_gap
    variable channel_margin
    variable track_pitch

    # Rows go bottom up. A row's channel sits right above it and holds one track for
    # every net with a pin in that row, so its height is known once the row is drawn.
    lassign [inset] inset_x inset_y
    set y 0
    set row_index 0
    set row_tops {}
    foreach items [dict get $state rows] {
        set x 0
        set top $y
        foreach item $items {
            if {[dict get $item kind] eq "block"} {
                set outer [draw_block $item $row_index $x $y]
            } else {
                set kind [kind_of [dict get $item size device]]
                set gx [expr {$x + $inset_x}]
                set gy [expr {$y + $inset_y}]
                if {$kind eq "res"} {
                    set content [draw_res $item $row_index $gx $gy]
                } else {
                    set content [draw_mos $item $row_index $gx $gy]
                }
                set outer [ring $row_index $content $kind]
            }
            lassign $outer ox0 oy0 ox1 oy1
            if {$ox0 < $x || $oy0 < $y} { fail "[dict get $item name] spills out of its slot" }
            set x [expr {$ox1 + $group_gap}]
            set top [expr {max($top, $oy1)}]
        }
        lappend row_tops $top
        set tracks [llength [row_nets $row_index]]
        set y [expr {$top + 2 * $channel_margin + max(1, $tracks) * $track_pitch}]
        incr row_index
    }
    draw_routes $row_tops $y
    save_cell
}

proc lay::row_nets {row} {
    variable state
    set nets {}
    foreach pin [dict get $state pins] {
        lassign $pin pin_row net
        if {$pin_row == $row && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

proc lay::draw_routes {row_tops cell_top} {
    variable state
    variable track_pitch
    variable stub_pitch
    variable channel_margin
    variable pad2
    variable via2
    variable wire3
    set ports [dict get $state ports]
    set pins [dict get $state pins]
    set h2 [expr {$pad2 / 2}]
    set v2 [expr {$via2 / 2}]
    set w3 [expr {$wire3 / 2}]

    # track of each net in each channel
    set tracks [dict create]
    set channels [dict create]
    set count [dict create]
    for {set row 0} {$row < [llength $row_tops]} {incr row} {
        set base [expr {[lindex $row_tops $row] + $channel_margin + $h2}]
        set k 0
        foreach net [row_nets $row] {
            dict set tracks $row $net [expr {$base + $k * $track_pitch}]
            dict lappend channels $net $row
            incr k
        }
    }
    foreach pin $pins {
        dict incr count [lindex $pin 1]
    }
    foreach port $ports {
        if {![dict exists $count $port]} { puts "layout: note: port $port reaches no device" }
    }
    dict for {net pieces} $count {
        if {$pieces < 2 && $net ni $ports} { puts "layout: note: net $net has a single pin" }
    }

    # lanes left of the rows for ports and for nets in more than one channel
    set lanes [dict create]
    set lane_x -200
    set lane_nets $ports
    foreach net [lsort [dict keys $channels]] {
        if {[llength [dict get $channels $net]] > 1 && $net ni $lane_nets} { lappend lane_nets $net }
    }
    foreach net $lane_nets {
        dict set lanes $net $lane_x
        incr lane_x -$stub_pitch
    }

    # stubs and tracks
    foreach row [dict keys $tracks] {
        dict for {net track_y} [dict get $tracks $row] {
            set xs {}
            foreach pin $pins {
                lassign $pin pin_row pin_net px py
                if {$pin_row != $row || $pin_net ne $net} { continue }
                rect metal3 [expr {$px - $w3}] [expr {$py - $w3}] [expr {$px + $w3}] [expr {$track_y + $w3}]
                lappend xs $px
            }
            if {[dict exists $lanes $net]} { lappend xs [dict get $lanes $net] }
            foreach px $xs {
                rect via2 [expr {$px - $v2}] [expr {$track_y - $v2}] [expr {$px + $v2}] [expr {$track_y + $v2}]
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $h2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $h2}]
            rect metal2 $x0 [expr {$track_y - $h2}] $x1 [expr {$track_y + $h2}]
        }
    }

    # lanes, and port labels at their top ends
    dict for {net lx} $lanes {
        if {[dict exists $channels $net]} {
            set ys [lmap row [dict get $channels $net] {dict get $tracks $row $net}]
        } else {
            set ys [list [expr {$cell_top - 400}]]
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $w3}]
        set y1 [expr {$net in $ports ? $cell_top : [tcl::mathfunc::max {*}$ys] + $w3}]
        rect metal3 [expr {$lx - $w3}] $y0 [expr {$lx + $w3}] $y1
    }
    set index 1
    foreach port $ports {
        set lx [dict get $lanes $port]
        box values [expr {$lx - $w3}]i [expr {$cell_top - $wire3}]i [expr {$lx + $w3}]i ${cell_top}i
        label $port c metal3
        port make $index
        incr index
    }
    dict set state lanes [dict filter $lanes key {*}$ports]
}

proc lay::save_cell {} {
    variable state
    variable cells
    set cell [dict get $state cell]
    lassign [dict get $state bbox] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]
    dict set cells $cell [dict create bbox [dict get $state bbox] lanes [dict get $state lanes] \
                              ports [dict get $state ports] area $area]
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
