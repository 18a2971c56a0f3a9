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

# Both designs' sizes, one dict by cell. A cell that both give (gmc_ota, gmc_bias) must be the
# same in each, as the netlist stage also holds.
proc lay::sizes {} {
    variable root
    variable sizes_cache
    if {![info exists sizes_cache]} {
        set paths [list [file join $root design ref_ota.sizes.tcl] [file join $root design lin_ota.sizes.tcl]]
        if {[info exists ::env(SIZES)]} { set paths [list [file join $root $::env(SIZES)]] }
        uplevel #0 [list source [file join $root lib lucidgmc sizes.tcl]]
        set sizes_cache [dict create]
        foreach path $paths {
            if {[catch {::lucidgmc::sizes::read $path} sizes]} { fail $sizes }
            dict for {cell groups} $sizes {
                if {[dict exists $sizes_cache $cell] && [dict get $sizes_cache $cell] ne $groups} {
                    fail "$cell differs between the sizes files"
                }
                dict set sizes_cache $cell $groups
            }
        }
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
    # the MIM generator leaves the last unit's box as FIXED_BBOX, which would offset an array
    property FIXED_BBOX {}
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
        set present 0
        foreach supply $supplies {
            if {$supply in $ports} { set present 1 }
        }
        if {!$present} { fail "$cell has no supply port" }
        if {[lsearch [cellname list allcells] lay_scratch] < 0} {
            cellname create lay_scratch
        }
        if {[lsearch [cellname list allcells] $cell] >= 0} { fail "cell $cell drawn twice" }
        cellname create $cell
        load $cell
        set state [dict create cell $cell ports $ports rows {} bbox {} sizes $cell]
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

# sized_by CELL: the groups take their sizes from another cell's entry in the sizes file, as the
# cells that the netlist splits off a design do
proc lay::sized_by {cell} {
    variable state
    if {![dict exists [sizes] $cell]} { fail "no sizes for $cell" }
    dict set state sizes $cell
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

# group NAME {INST {d g s} ...} for transistors, {INST {a b} ...} for resistors of n units and
# for capacitors of n units in parallel. Options: centre (the row is placed so that this group
# sits on the cell's axis), mirrored (the first device is drawn mirrored, for the right half of
# a split pair), series (resistors run end to end in list order, for a ladder) and
# units {INST COUNT ...}, which draws a device as COUNT units of the group's size instead of n:
# in series for a resistor, in parallel for a transistor or a capacitor.
proc lay::group {name devices args} {
    variable state
    set size [size_of [dict get $state sizes] $name]
    set units {}
    set at [lsearch -exact $args units]
    if {$at >= 0} {
        set units [lindex $args [expr {$at + 1}]]
        set args [lreplace $args $at [expr {$at + 1}]]
    }
    set flags [options $name $args {centre mirrored series}]
    dict for {inst count} $units {
        if {![dict exists $devices $inst]} { fail "$name: units for $inst, which is not in the group" }
        if {![string is integer -strict $count] || $count < 1} { fail "$name: $inst has $count units" }
    }
    add_item [dict create kind group name $name devices $devices size $size \
                  centre [dict get $flags centre] flip [dict get $flags mirrored] \
                  series [dict get $flags series] units $units]
}

# units of one device: its own count, else the group's n, else one
proc lay::units_of {item inst} {
    if {[dict exists $item units $inst]} { return [dict get $item units $inst] }
    set size [dict get $item size]
    expr {[dict exists $size n] ? [dict get $size n] : 1}
}

# wide NETS LEVELS: the channel tracks of these nets take LEVELS track levels (two or more), with
# a metal4 strap over the metal2 and columns of via2 and via3 at every stub, for nets that carry
# a ladder's whole current
proc lay::wide {nets levels} {
    variable state
    variable supplies
    if {![string is integer -strict $levels] || $levels < 2} { fail "wide tracks need two or more levels, got $levels" }
    foreach net $nets {
        if {$net in $supplies} { fail "wide track for the supply $net" }
        dict set state wide $net $levels
    }
}

# track levels of a net in its channels
proc lay::track_levels {net} {
    variable state
    if {[dict exists $state wide $net]} { return [dict get $state wide $net] }
    return 1
}

proc lay::block {inst cell connections args} {
    variable cells
    if {![dict exists $cells $cell]} { fail "block $cell is not drawn yet" }
    set flags [options $inst $args {centre}]
    add_item [dict create kind block name $inst cell $cell connections $connections \
                  centre [dict get $flags centre]]
}

# Plans, placement, routing and supply

source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] resistors.tcl]
source [file join [file dirname [info script]] units.tcl]
source [file join [file dirname [info script]] capacitors.tcl]
source [file join [file dirname [info script]] place.tcl]
source [file join [file dirname [info script]] route.tcl]
source [file join [file dirname [info script]] supply.tcl]
