# Channel routing, sourced by lib.tcl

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
            if {[dict exists $plan keepout]} {
                foreach box [dict get $plan keepout] {
                    lassign $box x0 y0 x1 y1
                    lappend obstacles [list [expr {$x + $x0}] [expr {$oy + $y0}] [expr {$x + $x1}] [expr {$oy + $y1}]]
                }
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
        set used 1
        dict for {net level} $assignment {
            set used [expr {max($used, $level + [track_levels $net])}]
        }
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
    # a wide unit holds its spans on the levels above its own as well
    set size [dict create]
    dict for {unit info} $units {
        set levels 1
        foreach member [dict get $info members] { set levels [expr {max($levels, [track_levels $member])}] }
        dict set size $unit $levels
    }
    set reserved [dict create]
    set level 0
    while {[dict size $track] < [dict size $units]} {
        set taken [expr {[dict exists $reserved $level] ? [dict get $reserved $level] : {}}]
        set placed 0
        foreach unit $order {
            if {[dict exists $track $unit]} { continue }
            set ready 1
            foreach low [dict get $units $unit below] {
                if {![dict exists $track $low] || [dict get $track $low] + [dict get $size $low] > $level} { set ready 0; break }
            }
            if {!$ready} { continue }
            set fits 1
            set levels [dict get $size $unit]
            foreach span [dict get $units $unit spans] {
                for {set above 0} {$above < $levels} {incr above} {
                    set others [expr {$above == 0 ? $taken : ([dict exists $reserved [expr {$level + $above}]] ? [dict get $reserved [expr {$level + $above}]] : {})}]
                    foreach other $others {
                        if {[lindex $span 0] < [lindex $other 1] + 60 && [lindex $other 0] < [lindex $span 1] + 60} {
                            set fits 0
                        }
                    }
                }
            }
            if {!$fits} { continue }
            dict set track $unit $level
            lappend taken {*}[dict get $units $unit spans]
            for {set above 1} {$above < $levels} {incr above} {
                dict lappend reserved [expr {$level + $above}] {*}[dict get $units $unit spans]
            }
            set placed 1
        }
        set pending [llength [lmap key [dict keys $reserved] {expr {$key >= $level ? $key : [continue]}}]]
        if {!$placed && !$pending} {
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

# Where a stub or riser meets its track: one via2, or on a wide track columns of via2 and via3
# from its bottom level to its top one
proc lay::track_joint {x ty top} {
    variable via2
    variable via3
    set v2 [expr {$via2 / 2}]
    set v3 [expr {$via3 / 2}]
    rect via2 [expr {$x - $v2}] [expr {$ty - $v2}] [expr {$x + $v2}] [expr {$top + $v2}]
    if {$top > $ty} { rect via3 [expr {$x - $v3}] [expr {$ty - 20}] [expr {$x + $v3}] [expr {$top + 20}] }
}

proc lay::draw_routes {rows routing bases channel_bases cell_top} {
    variable state
    variable track_pitch
    variable channel_margin
    variable pad2
    variable via3
    variable wire3
    set ports [dict get $state ports]
    set h2 [expr {$pad2 / 2}]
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
        set top [expr {$ty + ([track_levels $net] - 1) * $track_pitch}]
        set y0 [expr {min($py, $ty)}]
        set y1 [expr {max($py, $top)}]
        rect metal3 [expr {$px - $w3}] [expr {$y0 - $w3}] [expr {$px + $w3}] [expr {$y1 + $w3}]
        track_joint $px $ty $top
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
                    set top [expr {$ty + ([track_levels $net] - 1) * $track_pitch}]
                    lappend ys $ty $top
                    track_joint $x $ty $top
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
        set top [expr {$ty + ([track_levels $net] - 1) * $track_pitch}]
        set x0 [expr {[tcl::mathfunc::min {*}$list] - $h2}]
        set x1 [expr {[tcl::mathfunc::max {*}$list] + $h2}]
        rect metal2 $x0 [expr {$ty - $h2}] $x1 [expr {$top + $h2}]
        # the strap keeps metal4 spacing from a wide track on the next level
        if {$top > $ty} { rect metal4 $x0 [expr {$ty - $h2 + 10}] $x1 [expr {$top + $h2 - 10}] }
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
