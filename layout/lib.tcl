# Row-and-channel placer and router for the lucid-gmc analog cells (Magic, sky130A)

if {[namespace exists lay]} { return }

namespace eval lay {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build runs layout mag]
    variable gds  [file join $root build gds]

    # Geometry in Magic internal units (5 nm)
    variable mcon   34
    variable via1   52
    variable pad1   64
    variable via2   56
    variable pad2   76
    variable via3   64
    variable via4  236
    variable wire3  68
    variable space3 60
    variable wire5 320
    variable track_pitch 130
    variable stub_pitch  130
    variable alloc_min   340
    variable device_gap  120
    variable group_gap   360
    variable ring_side   160
    variable ring_end    110
    variable well_over    36
    variable channel_margin 100
    variable tap_pitch   400
    variable band        600

    variable supplies {VDD VSS}
    variable cells {}
    variable gencells {}
    variable depth 0
}

proc lay::fail {message} {
    error "layout: $message"
}

proc lay::note {message} {
    puts "layout: note: $message"
}

proc lay::even {value} {
    expr {2 * int(round($value / 2.0))}
}

proc lay::merge_box {a b} {
    if {$a eq {}} { return $b }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
}

proc lay::rect {layer x0 y0 x1 y1} {
    variable state
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
    dict set state bbox [merge_box [dict get $state bbox] [list $x0 $y0 $x1 $y1]]
}

proc lay::rect_all {rects dx dy} {
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

# Sizes file

proc lay::sizes {} {
    variable root
    variable sizes_cache
    if {![info exists sizes_cache]} {
        set path [file join $root design ref_ota.sizes.tcl]
        if {[info exists ::env(SIZES)]} { set path [file join $root $::env(SIZES)] }
        uplevel #0 [list source [file join $root lib lucidgmc sizes.tcl]]
        if {[catch {::lucidgmc::sizes::read $path} sizes_cache]} { fail $sizes_cache }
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
            set bbox [merge_box $bbox [list $x0 $y0 $x1 $y1]]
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

# Metal1 around each contact of a device, as {x0 y0 x1 y1} per contact. With only set, the
# contact itself is left out, for heads whose contact reaches past their metal.
proc lay::metal_over {info contacts {only 0}} {
    set metal [layer_rects $info metal1]
    set result {}
    foreach contact $contacts {
        set union [expr {$only ? {} : $contact}]
        foreach piece $metal {
            if {[overlaps $piece $contact]} { set union [merge_box $union $piece] }
        }
        if {$union eq {}} { fail "[dict get $info def]: a contact without metal1" }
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
    variable supplies
    if {[catch {
        foreach supply $supplies {
            if {$supply ni $ports} { fail "$cell has no $supply port" }
        }
        if {[lsearch [cellname list allcells] lay_scratch] < 0} {
            cellname create lay_scratch
        }
        if {[lsearch [cellname list allcells] $cell] >= 0} { fail "cell $cell drawn twice" }
        cellname create $cell
        load $cell
        set state [dict create cell $cell ports $ports rows {} bbox {}]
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

# row ?down?: a row facing down sends its diffusion and resistor pins to the channel below it
proc lay::row {{facing up}} {
    variable state
    if {$facing ni {up down}} { fail "row facing $facing" }
    if {$facing eq "down" && [llength [dict get $state rows]] == 0} {
        fail "the first row has no channel below it"
    }
    dict lappend state rows [dict create facing $facing items {}]
}

proc lay::add_item {item} {
    variable state
    set rows [dict get $state rows]
    if {[llength $rows] == 0} { fail "[dict get $item name] before the first lay::row" }
    set last [expr {[llength $rows] - 1}]
    set row [lindex $rows $last]
    dict lappend row items $item
    dict set state rows [lreplace $rows $last $last $row]
}

proc lay::options {name given allowed} {
    set result [dict create]
    foreach option $allowed { dict set result $option 0 }
    foreach option $given {
        if {$option ni $allowed} { fail "$name: unknown option $option" }
        dict set result $option 1
    }
    return $result
}

# group NAME {INST {d g s} ...} for transistors, {INST {a b} ...} for resistors of n units.
# Options: centre (the row is placed so that this group sits on the cell's axis) and
# mirrored (the first device is drawn mirrored, for the right half of a split pair).
proc lay::group {name devices args} {
    variable state
    set size [size_of [dict get $state cell] $name]
    set flags [options $name $args {centre mirrored}]
    add_item [dict create kind group name $name devices $devices size $size \
                  centre [dict get $flags centre] flip [dict get $flags mirrored]]
}

proc lay::block {inst cell connections args} {
    variable cells
    if {![dict exists $cells $cell]} { fail "block $cell is not drawn yet" }
    set flags [options $inst $args {centre}]
    add_item [dict create kind block name $inst cell $cell connections $connections \
                  centre [dict get $flags centre]]
}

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
# (split left and right for nf = 1). A source on the ring's supply gets a comb of m2 fingers
# over its columns and a strip of via2 and via3 up to the plate instead of a pin.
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
    foreach {inst terminals} [dict get $item devices] {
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
            lappend rects [list metal1 [expr {$cx - $h1}] [expr {$cy - $h1}] [expr {$cx + $h1}] [expr {$cy + $h1}]]
            lappend rects [list via1 [expr {$cx - $v1}] [expr {$cy - $v1}] [expr {$cx + $v1}] [expr {$cy + $v1}]]
            if {$nf == 1 && $i == 0} { lappend rects [list metal2 $a0 $y0 [expr {$cx + $h2}] $y1] }
            if {$nf == 1 && $i == 1} { lappend rects [list metal2 [expr {$cx - $h2}] $y0 $a1 $y1] }
        }
        if {$nf > 1} {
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
            set finger_top [expr {$nf == 1 ? [lindex $upper 1] : [lindex $upper 0] - 100}]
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
        if {$nf > 1 && $source eq $previous_source} {
            lappend rects [list metal2 [expr {$a0 - $device_gap}] [lindex $lower 0] $a0 [lindex $lower 1]]
        }
        set previous_source [expr {$nf > 1 ? $source : ""}]

        if {!$supply} {
            lappend rects {*}[stack $sx $sy m2 m3]
            lappend pins [list $source $sx $sy $facing]
        } else {
            if {$nf == 1} {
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

# Resistor group: unit segments side by side in one generator call, dummies at both ends.
# Each segment is turned so that a node it shares with the segment before sits on the same
# end, where an m1 link joins the two heads; only the rest of the heads get pins.
proc lay::plan_res {item facing usage} {
    variable supplies
    variable space3
    variable wire3
    set size [dict get $item size]
    set name [dict get $item name]
    set devices [dict get $item devices]
    if {![dict exists $size n]} { fail "$name has no n" }
    set units [dict get $size n]
    set dummies [expr {[dict exists $size dummies] ? [dict get $size dummies] : 0}]
    if {$dummies % 2 != 0} { fail "$name: dummies must come in pairs, one set at each end" }
    set flip [dict get $item flip]

    # node sequence of each segment, the second device of a pair running backwards
    set sequences {}
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend sequences {VSS VSS} }
    set index 0
    foreach {inst ends} $devices {
        if {[llength $ends] != 2} { fail "$inst needs two ends, got $ends" }
        lassign $ends first last
        set nodes [list $first]
        for {set k 1} {$k < $units} {incr k} { lappend nodes ${inst}_$k }
        lappend nodes $last
        if {($index + $flip) % 2} { set nodes [lreverse $nodes] }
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

    set device sky130_fd_pr__[res_variant [dict get $size w]]
    set params [dict create w [dict get $size w] l [dict get $size l] nx [llength $segments] \
                    guard 0 snake 0]
    set info [gencell $device $params]
    set heads [layer_rects $info xpolycontact]
    if {[llength $heads] != 2 * [llength $segments]} {
        fail "$name: found [llength $heads] resistor heads for [llength $segments] segments"
    }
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

# Placement and routing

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
            } elseif {[kind_of [dict get $item size device]] eq "res"} {
                set plan [plan_res $item $facing $usage]
            } else {
                set plan [plan_mos $item $facing]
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

# Routing plan. Every pin has a stub to a metal2 track in its channel. A net with tracks in
# more than one channel, and every port, gets one metal3 riser at a free x near its pins;
# nets whose pins mirror each other about x = 0 get mirrored risers and share a track height.
proc lay::plan_routes {rows} {
    variable state
    variable supplies
    variable stub_pitch
    variable track_pitch
    variable channel_margin
    set ports [dict get $state ports]
    set count [llength $rows]

    # pins with their channel, obstacles of each row in absolute x
    set pins {}
    set row_m3 {}
    set row_pins {}
    set left 0
    set right 0
    for {set r 0} {$r < $count} {incr r} {
        set obstacles {}
        set here {}
        foreach plan [dict get [lindex $rows $r] plans] {
            set x [dict get $plan x]
            set oy [dict get $plan oy]
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x + [dict get $plan w])}]
            if {[dict get $plan kind] eq "block"} {
                lappend obstacles [list $x 0 [expr {$x + [dict get $plan w]}] [dict get [lindex $rows $r] height]]
            }
            foreach rect [dict get $plan rects] {
                lassign $rect layer x0 y0 x1 y1
                if {$layer eq "metal3"} {
                    lappend obstacles [list [expr {$x + $x0}] [expr {$oy + $y0}] [expr {$x + $x1}] [expr {$oy + $y1}]]
                }
            }
            foreach pin [dict get $plan pins] {
                lassign $pin net px py side
                set channel [expr {$side eq "up" ? $r : $r - 1}]
                set entry [list $net [expr {$x + $px}] [expr {$oy + $py}] $side $r $channel]
                lappend pins $entry
                lappend here $entry
            }
        }
        lappend row_m3 $obstacles
        lappend row_pins $here
    }
    dict set state extent [list $left $right]

    # channels of each net
    set net_channels [dict create]
    foreach pin $pins {
        lassign $pin net px py side r channel
        if {$net ni $supplies} { dict lappend net_channels $net $channel }
    }
    foreach port $ports {
        if {$port in $supplies} { continue }
        if {![dict exists $net_channels $port]} { fail "port $port reaches no device" }
    }

    # riser requests: {net low high target} with high = top for ports
    set requests {}
    dict for {net channels} $net_channels {
        set channels [lsort -integer -unique $channels]
        set low [lindex $channels 0]
        set high [lindex $channels end]
        if {$net in $ports} {
            lappend requests [list $net $low top {}]
        } elseif {$low != $high} {
            lappend requests [list $net $low $high {}]
        }
    }

    # supply pins in a channel reach the plate of a neighbouring group of their own net
    foreach pin $pins {
        lassign $pin net px py side r channel
        if {$net ni $supplies} { continue }
        set targets {}
        foreach candidate [list [expr {$channel + 1}] $channel] {
            if {$candidate < 0 || $candidate >= $count} { continue }
            foreach plan [dict get [lindex $rows $candidate] plans] {
                if {[dict exists $plan plate] && [lindex [dict get $plan plate] 0] eq $net} {
                    set middle [expr {[dict get $plan x] + [dict get $plan w] / 2}]
                    lappend targets [list [expr {abs($middle - $px)}] $candidate $plan]
                }
            }
        }
        if {$targets eq {}} { fail "no $net plate next to channel $channel" }
        set targets [lmap target [lsort -integer -index 0 $targets] {lrange $target 1 2}]
        lappend requests [list $net $channel $channel $targets $px]
    }

    # mirror partners: same channels, pin x mirrored about 0
    set signature [dict create]
    foreach pin $pins {
        lassign $pin net px py side r channel
        if {$net in $supplies} { continue }
        dict lappend signature $net [list $channel $px]
    }
    set partner [dict create]
    dict for {a points} $signature {
        if {[dict exists $partner $a]} { continue }
        set mirrored [by_place [lmap p $points {list [lindex $p 0] [expr {-[lindex $p 1]}]}]]
        dict for {b others} $signature {
            if {$b eq $a || [dict exists $partner $b]} { continue }
            if {($a in $ports) != ($b in $ports)} { continue }
            if {[llength $others] != [llength $points]} { continue }
            set match 1
            foreach p $mirrored q [by_place $others] {
                if {[lindex $p 0] != [lindex $q 0] || abs([lindex $p 1] - [lindex $q 1]) > 2} { set match 0; break }
            }
            if {$match && [lindex [lsort -real [lmap p $points {lindex $p 1}]] end] < 0} {
                dict set partner $a $b
                dict set partner $b $a
                break
            }
        }
    }

    # risers, mirrored pairs first
    set risers [dict create]
    set placed {}
    set ordered [lsort -command [list apply {{partner a b} {
        set pa [dict exists $partner [lindex $a 0]]
        set pb [dict exists $partner [lindex $b 0]]
        expr {$pb - $pa}
    }} $partner] $requests]
    foreach request $ordered {
        lassign $request net low high target
        if {$target ne {}} {
            lassign [place_target $request $rows $pins $row_m3 $row_pins placed] x chosen
            dict lappend risers $net [list $low $high $x $chosen]
            continue
        }
        if {[dict exists $risers $net]} { continue }
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        set wanted [even [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]]
        set mate {}
        if {[dict exists $partner $net]} { set mate [dict get $partner $net] }
        set span [region_span $low $high $count]
        set found {}
        set candidates [lsort -command [list apply {{wanted a b} {
            expr {abs($a - $wanted) - abs($b - $wanted)}
        }} $wanted] [lsort -unique $xs]]
        for {set step 0} {$step < 4000} {incr step} {
            lappend candidates [expr {$wanted + ($step + 1) / 2 * 10 * ($step % 2 ? 1 : -1)}]
        }
        foreach x $candidates {
            if {$x < $left + 60 || $x > $right - 60} { continue }
            if {![riser_free $net $x $span $pins $row_m3 $row_pins $placed]} { continue }
            if {$mate ne {}} {
                if {abs(2 * $x) < $stub_pitch} { continue }
                if {![riser_free $mate [expr {-$x}] $span $pins $row_m3 $row_pins $placed]} { continue }
            }
            set found $x
            break
        }
        if {$found eq {}} { fail "no free x for the riser of $net" }
        dict set risers $net [list [list $low $high $found {}]]
        lappend placed [list $net $found {*}$span]
        if {$mate ne {}} {
            set mate_request [lsearch -inline -index 0 $requests $mate]
            lassign $mate_request - mate_low mate_high
            if {$mate_low != $low || $mate_high ne $high} { fail "$net and $mate differ in channels" }
            dict set risers $mate [list [list $low $high [expr {-$found}] {}]]
            lappend placed [list $mate [expr {-$found}] {*}$span]
        }
    }

    # tracks of each channel
    set tracks [dict create]
    set heights {}
    for {set c 0} {$c < $count} {incr c} {
        set intervals [dict create]
        foreach pin $pins {
            lassign $pin net px py side r channel
            if {$channel == $c} { dict lappend intervals $net $px }
        }
        dict for {net list} $risers {
            foreach riser $list {
                lassign $riser low high x target
                if {$low == $c || ($high ne "top" && $high == $c)} {
                    if {[dict exists $intervals $net]} { dict lappend intervals $net $x }
                }
            }
        }
        set assignment [assign_tracks $c $intervals $pins $partner]
        dict set tracks $c $assignment
        set used [expr {[llength $assignment] ? [tcl::mathfunc::max {*}[dict values $assignment]] + 1 : 1}]
        lappend heights [expr {2 * $channel_margin + $used * $track_pitch}]
    }
    dict create risers $risers tracks $tracks heights $heights pins $pins partner $partner
}

proc lay::by_place {points} {
    lsort -integer -index 0 [lsort -integer -index 1 $points]
}

# Regions a riser crosses: row r is 2r, channel c is 2c + 1
proc lay::region_span {low high count} {
    if {$high eq "top"} { set high [expr {$count - 1}] }
    list [expr {2 * $low + 1}] [expr {2 * $high + 1}]
}

proc lay::riser_free {net x span pins row_m3 row_pins placed} {
    variable stub_pitch
    variable wire3
    variable space3
    lassign $span first last
    set keep [expr {$wire3 / 2 + $space3}]
    foreach pin $pins {
        lassign $pin pin_net px py side r channel
        set region [expr {2 * $channel + 1}]
        if {$region < $first || $region > $last} { continue }
        set distance [expr {abs($px - $x)}]
        # a riser either continues a stub of its own net or keeps a pitch away from it
        if {$distance < $stub_pitch && ($pin_net ne $net || $distance != 0)} { return 0 }
    }
    for {set region $first} {$region <= $last} {incr region} {
        if {$region % 2} { continue }
        set r [expr {$region / 2}]
        foreach rect [lindex $row_m3 $r] {
            lassign $rect x0 y0 x1 y1
            if {$x + $keep > $x0 && $x - $keep < $x1} { return 0 }
        }
        foreach pin [lindex $row_pins $r] {
            if {[lindex $pin 0] ne $net && abs([lindex $pin 1] - $x) < $stub_pitch} { return 0 }
        }
    }
    foreach other $placed {
        lassign $other other_net ox ofirst olast
        if {$ofirst <= $last && $first <= $olast && abs($ox - $x) < $stub_pitch} { return 0 }
    }
    return 1
}

# A short riser from a supply pin's track into the ring of a neighbouring group of its net,
# trying the groups nearest the pin first
proc lay::place_target {request rows pins row_m3 row_pins placed_name} {
    upvar 1 $placed_name placed
    variable stub_pitch
    variable wire3
    variable space3
    lassign $request net channel high targets wanted
    set keep [expr {$wire3 / 2 + $space3}]
    set region [expr {2 * $channel + 1}]
    foreach target $targets {
        lassign $target r plan
        set above [expr {$r > $channel}]
        set oy [dict get $plan oy]
        set h [dict get $plan h]
        set band [expr {$above ? [list $oy [expr {$oy + 320}]] : [list [expr {$oy + $h - 320}] [expr {$oy + $h}]]}]
        set toward [expr {$above ? "down" : "up"}]
        set x0 [expr {[dict get $plan x] + 260}]
        set x1 [expr {[dict get $plan x] + [dict get $plan w] - 260}]
        set span [list [expr {min($region, 2 * $r)}] [expr {max($region, 2 * $r)}]]
        for {set step 0} {$step < 4000} {incr step} {
            set x [expr {$wanted + ($step + 1) / 2 * 10 * ($step % 2 ? 1 : -1)}]
            if {$x < $x0 || $x > $x1} { continue }
            set free 1
            foreach pin $pins {
                lassign $pin pin_net px py side pr pin_channel
                set distance [expr {abs($px - $x)}]
                if {$pin_channel == $channel && $distance < $stub_pitch && ($pin_net ne $net || $distance != 0)} {
                    set free 0
                    break
                }
            }
            if {!$free} { continue }
            foreach rect [lindex $row_m3 $r] {
                lassign $rect rx0 ry0 rx1 ry1
                if {$ry1 > [lindex $band 0] - $space3 && $ry0 < [lindex $band 1] + $space3
                    && $x + $keep > $rx0 && $x - $keep < $rx1} { set free 0; break }
            }
            if {!$free} { continue }
            foreach pin [lindex $row_pins $r] {
                if {[lindex $pin 3] eq $toward && abs([lindex $pin 1] - $x) < $stub_pitch} { set free 0; break }
            }
            if {!$free} { continue }
            foreach other $placed {
                lassign $other other_net ox ofirst olast
                if {$ofirst <= [lindex $span 1] && [lindex $span 0] <= $olast && abs($ox - $x) < $stub_pitch} {
                    set free 0
                    break
                }
            }
            if {!$free} { continue }
            lappend placed [list $net $x {*}$span]
            return [list $x $target]
        }
    }
    fail "no room for the $net tap next to channel $channel"
}

# Left-edge track assignment. A net whose stub comes down from the row above at the x of
# another net's stub from below must take the higher track; mirror partners share a track.
proc lay::assign_tracks {c intervals pins partner} {
    variable stub_pitch
    variable pad2
    set h2 [expr {$pad2 / 2}]

    # units of one or two nets
    set units [dict create]
    set unit_of [dict create]
    dict for {net xs} $intervals {
        if {[dict exists $unit_of $net]} { continue }
        set spans [list [list [expr {[tcl::mathfunc::min {*}$xs] - $h2}] [expr {[tcl::mathfunc::max {*}$xs] + $h2}]]]
        set members [list $net]
        if {[dict exists $partner $net] && [dict exists $intervals [dict get $partner $net]]} {
            set mate [dict get $partner $net]
            set mate_xs [dict get $intervals $mate]
            set mate_span [list [expr {[tcl::mathfunc::min {*}$mate_xs] - $h2}] [expr {[tcl::mathfunc::max {*}$mate_xs] + $h2}]]
            if {[lindex $mate_span 0] > [lindex $spans 0 1] + 60 || [lindex $mate_span 1] < [lindex $spans 0 0] - 60} {
                lappend spans $mate_span
                lappend members $mate
            }
        }
        foreach member $members { dict set unit_of $member $net }
        dict set units $net [dict create spans $spans members $members below {}]
    }

    # vertical constraints
    set ups {}
    set downs {}
    foreach pin $pins {
        lassign $pin net px py side r channel
        if {$channel != $c} { continue }
        if {$side eq "up"} { lappend ups [list $net $px] } else { lappend downs [list $net $px] }
    }
    foreach down $downs {
        lassign $down upper ux
        foreach up $ups {
            lassign $up lower lx
            if {$upper eq $lower || abs($ux - $lx) >= $stub_pitch} { continue }
            set high [dict get $unit_of $upper]
            set low [dict get $unit_of $lower]
            if {$high eq $low} { fail "channel $c: $upper and $lower cross at x = $ux" }
            set below [dict get $units $high below]
            if {$low ni $below} { dict set units $high below [linsert $below end $low] }
        }
    }

    # bottom track up
    set order [lsort -command [list apply {{units a b} {
        expr {[lindex [dict get $units $a spans] 0 0] - [lindex [dict get $units $b spans] 0 0]}
    }} $units] [dict keys $units]]
    set track [dict create]
    set level 0
    while {[dict size $track] < [dict size $units]} {
        set taken {}
        foreach unit $order {
            if {[dict exists $track $unit]} { continue }
            set ready 1
            foreach low [dict get $units $unit below] {
                if {![dict exists $track $low] || [dict get $track $low] >= $level} { set ready 0; break }
            }
            if {!$ready} { continue }
            set fits 1
            foreach span [dict get $units $unit spans] {
                foreach other $taken {
                    if {[lindex $span 0] < [lindex $other 1] + 60 && [lindex $other 0] < [lindex $span 1] + 60} {
                        set fits 0
                    }
                }
            }
            if {!$fits} { continue }
            dict set track $unit $level
            lappend taken {*}[dict get $units $unit spans]
        }
        if {$taken eq {}} {
            set left [lmap unit $order {expr {[dict exists $track $unit] ? [continue] : $unit}}]
            fail "channel $c: stubs of $left cross each other both ways"
        }
        incr level
    }
    set result [dict create]
    dict for {unit level} $track {
        foreach member [dict get $units $unit members] { dict set result $member $level }
    }
    return $result
}

proc lay::draw_routes {rows routing bases channel_bases cell_top} {
    variable state
    variable track_pitch
    variable channel_margin
    variable pad2
    variable via2
    variable via3
    variable wire3
    set ports [dict get $state ports]
    set h2 [expr {$pad2 / 2}]
    set v2 [expr {$via2 / 2}]
    set v3 [expr {$via3 / 2}]
    set w3 [expr {$wire3 / 2}]
    set tracks [dict get $routing tracks]
    set risers [dict get $routing risers]

    set track_y [dict create]
    dict for {c assignment} $tracks {
        set base [expr {[lindex $channel_bases $c] + $channel_margin + $h2}]
        dict for {net level} $assignment {
            dict set track_y $c $net [expr {$base + $level * $track_pitch}]
        }
    }

    # stubs, with absolute pin heights
    set xs [dict create]
    foreach pin [dict get $routing pins] {
        lassign $pin net px py side r channel
        set py [expr {$py + [lindex $bases $r]}]
        set ty [dict get $track_y $channel $net]
        set y0 [expr {min($py, $ty)}]
        set y1 [expr {max($py, $ty)}]
        rect metal3 [expr {$px - $w3}] [expr {$y0 - $w3}] [expr {$px + $w3}] [expr {$y1 + $w3}]
        rect via2 [expr {$px - $v2}] [expr {$ty - $v2}] [expr {$px + $v2}] [expr {$ty + $v2}]
        dict lappend xs [list $channel $net] $px
    }

    # risers
    set port_x [dict create]
    dict for {net list} $risers {
        foreach riser $list {
            lassign $riser low high x target
            set ys {}
            foreach c [dict keys $tracks] {
                if {[dict exists $track_y $c $net] && $c >= $low && ($high eq "top" || $c <= $high)} {
                    set ty [dict get $track_y $c $net]
                    lappend ys $ty
                    rect via2 [expr {$x - $v2}] [expr {$ty - $v2}] [expr {$x + $v2}] [expr {$ty + $v2}]
                    dict lappend xs [list $c $net] $x
                }
            }
            if {$target ne {}} {
                lassign $target r plan
                set oy [expr {[lindex $bases $r] + [dict get $plan oy]}]
                set end [expr {$r > $low ? $oy + 200 : $oy + [dict get $plan h] - 200}]
                lappend ys $end
                rect metal3 [expr {$x - $h2}] [expr {$end - $h2}] [expr {$x + $h2}] [expr {$end + $h2}]
                rect via3 [expr {$x - $v3}] [expr {$end - $v3}] [expr {$x + $v3}] [expr {$end + $v3}]
            }
            set y0 [expr {[tcl::mathfunc::min {*}$ys] - $w3}]
            set y1 [expr {$high eq "top" ? $cell_top : [tcl::mathfunc::max {*}$ys] + $w3}]
            rect metal3 [expr {$x - $w3}] $y0 [expr {$x + $w3}] $y1
            if {$high eq "top"} { dict set port_x $net $x }
        }
    }

    # tracks
    dict for {key list} $xs {
        lassign $key c net
        set ty [dict get $track_y $c $net]
        set x0 [expr {[tcl::mathfunc::min {*}$list] - $h2}]
        set x1 [expr {[tcl::mathfunc::max {*}$list] + $h2}]
        rect metal2 $x0 [expr {$ty - $h2}] $x1 [expr {$ty + $h2}]
        if {[llength $list] < 2 && $net ni $ports} { note "net $net has a single pin" }
    }

    # labels at the top ends of the port risers
    set index 1
    foreach port $ports {
        if {[dict exists $port_x $port]} {
            set x [dict get $port_x $port]
            box values [expr {$x - $w3}]i [expr {$cell_top - $wire3}]i [expr {$x + $w3}]i ${cell_top}i
            label $port c metal3
            port make $index
        } else {
            dict set state supply_label $port $index
        }
        incr index
    }
    dict set state ports_x $port_x
}

# Supply: a metal5 band along the bottom for the supply of the bottom row, one along the top
# for the other, and from every plate a metal5 trunk straight to its band with via4 on the plate.
proc lay::draw_supply {rows bases cell_top} {
    variable state
    variable band
    variable wire5
    variable via4
    variable cells
    lassign [dict get $state extent] left right
    set first [lindex [dict get [lindex $rows 0] plans] 0]
    if {[dict get $first kind] eq "block"} {
        set bottom_net [dict get $first bands bottom]
    } else {
        set bottom_net [lindex [dict get $first plate] 0]
    }
    set top_net [expr {$bottom_net eq "VDD" ? "VSS" : "VDD"}]
    set low_limit [expr {$band + $wire5}]
    set high_limit [expr {$cell_top - $band - $wire5}]

    rect metal5 $left 0 $right $band
    rect metal5 $left [expr {$cell_top - $band}] $right $cell_top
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
            set net [lindex [dict get $plan plate] 0]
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
            set u0 [expr {max($t0, $x0) + 24}]
            set u1 [expr {min($t1, $x1) - 24}]
            if {$v1 - $v0 < $via4 || $u1 - $u0 < $via4} {
                fail "[dict get $plan name]: no room for via4 between its plate and the $net trunk"
            }
            rect metal5 $t0 $from $t1 $to
            rect via4 $u0 $v0 $u1 $v1
            lappend trunks [list $t0 $t1 $from $to $net]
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

    # supply labels on the bands, on the axis
    foreach {net y0 y1} [list $bottom_net 0 $band $top_net [expr {$cell_top - $band}] $cell_top] {
        box values -100i ${y0}i 100i ${y1}i
        label $net c metal5
        port make [dict get $state supply_label $net]
    }
    dict set state bands [dict create bottom $bottom_net top $top_net]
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
