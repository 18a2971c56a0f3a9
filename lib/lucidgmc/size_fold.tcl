# Sizing stage: the folding current for the block's largest input

namespace eval lucidgmc::size {
    variable transfers [dict create]
    # the roles whose ratios the fold trade chooses
    variable fold_roles {gmc_ota.tail gmc_ota.sink gmc_ota.src_p}
}

# The pair device's drain current against VGS at CORNER, from its charts at its own VDS and VSB:
# samples 1 mV apart within SPAN volts of VGS0, which the pair's signal current reads between.
proc lucidgmc::size::transfer {charts entry corner vgs0 {span 0.3}} {
    variable transfers
    set key [list $charts $corner [dict get $entry device] [dict get $entry l] [dict get $entry vds] \
        [dict get $entry vsb] [format %.4f $vgs0] $span]
    if {[dict exists $transfers $key]} {
        return [dict get $transfers $key]
    }
    set step 1e-3
    set start [expr {round(($vgs0 - $span) / $step) * $step}]
    set count [expr {int(round(2.0 * $span / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set vgs [expr {$start + $i * $step}]
        set id_w [dict get [lucidgmc::charts::point $charts [dict get $entry device] $corner \
            [dict get $entry l] [dict get $entry vds] [dict get $entry vsb] vgs $vgs] id_w]
        if {![lucidgmc::runs::finite $id_w] || $id_w <= 0} {
            error "size: the pair's chart at $corner gives no current at VGS [format %.3f $vgs]"
        }
        lappend values $id_w
    }
    set result [dict create start $start step $step id_w $values]
    dict set transfers $key $result
    return $result
}

# Current density of TRANSFER at VGS, on a log scale between its samples.
proc lucidgmc::size::density {transfer vgs} {
    set values [dict get $transfer id_w]
    set position [expr {($vgs - [dict get $transfer start]) / [dict get $transfer step]}]
    set index [expr {int(floor($position))}]
    if {$index < 0 || $index >= [llength $values] - 1} {
        error [format "size: VGS %.3f V lies outside the pair's charted span" $vgs]
    }
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    return [expr {$low * pow($high / $low, $position - $index)}]
}

# Signal current (A) of the pair device whose gate rises, for VID (V) across the gates of a pair
# of WIDTH (m) at rest at VGS0 on a tail of TAIL (A). The common source follows the input, so both
# gates move together until the two currents again add up to the tail.
proc lucidgmc::size::pair_signal {transfer width tail vgs0 vid} {
    if {$vid < 0} {
        error "size: a pair's input of $vid V is negative"
    }
    set half [expr {$vid / 2.0}]
    set low [expr {-$half - 1e-3}]
    set high 0.0
    for {set step 0} {$step < 60} {incr step} {
        set shift [expr {($low + $high) / 2.0}]
        set sum [expr {$width * ([density $transfer [expr {$vgs0 + $shift + $half}]]
            + [density $transfer [expr {$vgs0 + $shift - $half}]])}]
        if {$sum > $tail} {
            set high $shift
        } else {
            set low $shift
        }
    }
    set shift [expr {($low + $high) / 2.0}]
    set up [expr {$width * [density $transfer [expr {$vgs0 + $shift + $half}]]}]
    set down [expr {$width * [density $transfer [expr {$vgs0 + $shift - $half}]]}]
    return [expr {($up - $down) / 2.0}]
}

# Per corner, what the fold ratio needs: the pair's transfer, rest VGS, width and tail, and the
# current of its folding branch, all at that corner's bias current.
proc lucidgmc::size::fold_setup {spec charts design corners} {
    set entry [role $spec gmc_ota.in]
    set width [effective [dict get $design sizes] gmc_ota.in]
    set setups {}
    foreach corner $corners {
        set points [dict get [operating_points $spec $charts $design $corner] points]
        set tail [dict get $points gmc_ota.tail id]
        set vgs0 [dict get $points gmc_ota.in vgs]
        lappend setups [dict create corner $corner transfer [transfer $charts $entry $corner $vgs0] \
            width $width tail $tail vgs0 $vgs0 fold [dict get $points gmc_ota.sink id]]
    }
    return $setups
}

# Every input device's fold ratio at every corner of SETUPS, for an input of INPUT volts peak to
# peak, differential: its signal current at the input's peak over its folding branch's current.
# WEIGHTS is a dict of each device's name and the share of the input across its gates.
proc lucidgmc::size::fold_rows {setups weights input} {
    set rows {}
    foreach setup $setups {
        dict for {name weight} $weights {
            set vid [expr {$weight * $input / 2.0}]
            set signal [pair_signal [dict get $setup transfer] [dict get $setup width] \
                [dict get $setup tail] [dict get $setup vgs0] $vid]
            set fold [dict get $setup fold]
            if {$fold <= 0} {
                error "size: the folding branch carries no current at [dict get $setup corner]"
            }
            lappend rows [dict create device $name corner [dict get $setup corner] weight $weight \
                vid $vid signal $signal fold $fold ratio [expr {$signal / $fold}]]
        }
    }
    return $rows
}

# The row of ROWS with the greatest fold ratio, the first of equals
proc lucidgmc::size::worst_fold {rows} {
    if {$rows eq {}} {
        error "size: no fold ratio to judge"
    }
    set worst {}
    foreach row $rows {
        if {$worst eq {} || [dict get $row ratio] > [dict get $worst ratio]} {
            set worst $row
        }
    }
    return $worst
}

# The largest input (V peak to peak) at which every fold ratio of SETUPS stays at or under MOST,
# found to 0.1 mV between 0 and 1 V.
proc lucidgmc::size::largest_input {setups weights most} {
    set low 0.0
    set high 1.0
    if {[dict get [worst_fold [fold_rows $setups $weights $high]] ratio] <= $most} {
        return $high
    }
    while {$high - $low > 1e-4} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [worst_fold [fold_rows $setups $weights $middle]] ratio] <= $most} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# The spec's fold entry, checked
proc lucidgmc::size::fold_spec {path spec} {
    if {![dict exists $spec fold]} {
        error "size: $path: no fold entry with the block's largest input"
    }
    set fold [dict get $spec fold]
    foreach key {max_input most weights tail sink} {
        if {![dict exists $fold $key]} {
            error "size: $path: fold has no $key"
        }
    }
    foreach key {max_input most} {
        if {![lucidgmc::spread::positive [dict get $fold $key]]} {
            error "size: $path: fold $key is not a positive number"
        }
    }
    if {[catch {dict size [dict get $fold weights]}] || [dict size [dict get $fold weights]] == 0} {
        error "size: $path: fold weights must name each input device and its gate weight"
    }
    dict for {name weight} [dict get $fold weights] {
        if {![lucidgmc::spread::positive $weight] || $weight > 1} {
            error "size: $path: the gate weight of $name is not a number between 0 and 1: '$weight'"
        }
    }
    foreach key {tail sink} {
        set list [dict get $fold $key]
        if {[llength $list] < 1} {
            error "size: $path: fold $key names no ratio"
        }
        foreach ratio $list {
            if {![string is integer -strict $ratio] || $ratio < 1} {
                error "size: $path: fold $key ratio '$ratio' is not a whole number of 1 or more"
            }
        }
    }
    return $fold
}

# Each pair of tail and sink ratios as a candidate core, at the finger factors FACTORS: its
# currents, headroom, the largest input its fold ratios allow and the reference's predicted noise.
proc lucidgmc::size::fold_trade {spec charts units k factors corners} {
    variable noisy
    set fold [dict get $spec fold]
    set candidates {}
    set items {}
    set index 0
    foreach tail [dict get $fold tail] {
        foreach sink [dict get $fold sink] {
            incr index
            set trial_spec [with_ratios $spec $tail $sink]
            if {[catch {design $trial_spec $charts $units $k $factors} trial]} {
                lappend candidates [dict create tail $tail sink $sink error $trial]
                continue
            }
            set setups [fold_setup $trial_spec $charts $trial $corners]
            set headrooms {}
            foreach corner $corners {
                lappend headrooms [headroom $trial_spec $charts $trial $corner]
            }
            set points [dict get [operating_points $trial_spec $charts $trial tt] points]
            foreach item [noise_items $trial_spec $trial $points] {
                if {[dict get $item name] in $noisy} {
                    lappend items [dict set item name $index.[dict get $item name]]
                }
            }
            lappend candidates [dict create tail $tail sink $sink index $index design $trial \
                source [dict get $trial ratios src_p] currents [currents_ma $trial] \
                worst [worst $headrooms] gm [dict get $points gmc_ota.in gm] \
                input [largest_input $setups [dict get $fold weights] [dict get $fold most]]]
        }
    }
    if {$items eq {}} {
        error "size: no candidate core of the fold trade could be sized"
    }
    set noise [device_noise $items [dict get $spec kit]]
    set sense_ohm [expr {[dict get $spec gmc_ota cm_sense n] * [dict get $units \
        [list [dict get $spec gmc_ota cm_sense w] [dict get $spec gmc_ota cm_sense l]]]}]
    set divider_ohm [dict get $units [list [dict get $spec ref_ota divider w] [dict get $spec ref_ota divider l]]]
    set rows {}
    foreach candidate $candidates {
        if {[dict exists $candidate error]} {
            lappend rows $candidate
            continue
        }
        set densities [dict create]
        foreach name $noisy {
            dict set densities $name [dict get $noise [dict get $candidate index].$name]
        }
        set gm [dict get $candidate gm]
        set ota [ota_noise $densities $gm $sense_ohm]
        dict set candidate noise_nv [dict get [reference_noise $ota $gm $divider_ohm [dict get $spec load r]] total]
        lappend rows $candidate
    }
    return $rows
}

# SPEC with the tail and sink ratios of a candidate core; the PMOS sources follow in the design.
proc lucidgmc::size::with_ratios {spec tail sink} {
    dict set spec gmc_ota tail ratio $tail
    dict set spec gmc_ota sink ratio $sink
    return $spec
}

# Whether a candidate of the fold trade meets every budget of the spec and the headroom floor
proc lucidgmc::size::candidate_fits {spec candidate limit_ma} {
    if {[dict exists $candidate error]} {
        return 0
    }
    dict for {name check} [budget_checks $spec [dict get $candidate currents] $limit_ma] {
        if {![lindex $check 2]} { return 0 }
    }
    dict for {name item} [dict get $candidate worst] {
        if {[lindex $item 0] < [dict get $spec headroom_min]} { return 0 }
    }
    return 1
}

# The candidate that fits with the largest input up to the spec's, then the least noise, then
# the least current; "" when none fits.
proc lucidgmc::size::choose_fold {spec rows limit_ma} {
    set target [dict get $spec fold max_input]
    set chosen {}
    foreach row $rows {
        if {![candidate_fits $spec $row $limit_ma]} continue
        set reach [expr {min([dict get $row input], $target)}]
        dict set row reach $reach
        if {$chosen eq {}} {
            set chosen $row
            continue
        }
        set best [dict get $chosen reach]
        if {$reach > $best + 1e-9} {
            set chosen $row
        } elseif {abs($reach - $best) <= 1e-9} {
            set noise [dict get $row noise_nv]
            set least [dict get $chosen noise_nv]
            if {$noise < $least - 1e-9 || (abs($noise - $least) <= 1e-9
                    && [dict get $row currents total] < [dict get $chosen currents total])} {
                set chosen $row
            }
        }
    }
    return $chosen
}

# The fold trade as lines of the report, the chosen row marked
proc lucidgmc::size::fold_trade_text {spec rows choice limit_ma} {
    set fold [dict get $spec fold]
    set lines [list [format "fold trade: the largest input (Vpp) at which every input device's signal current stays at or under %g of its folding branch, per tail and sink ratio:" \
        [dict get $fold most]]]
    lappend lines [format "  %4s %4s %5s %9s %9s %8s %8s %9s %8s %10s  %s" tail sink src_p pair_uA fold_uA \
        ota_mA total_mA least_V input_V noise_nV fits]
    foreach row $rows {
        if {[dict exists $row error]} {
            lappend lines [format "  %4d %4d  not sized: %s" [dict get $row tail] [dict get $row sink] [dict get $row error]]
            continue
        }
        set currents [dict get $row design currents]
        set least 1e9
        dict for {name item} [dict get $row worst] {
            set least [expr {min($least, [lindex $item 0])}]
        }
        set marked [expr {$choice ne {} && [dict get $choice tail] == [dict get $row tail]
            && [dict get $choice sink] == [dict get $row sink]}]
        lappend lines [format "  %4d %4d %5d %9.1f %9.1f %8.3f %8.3f %9.3f %8.3f %10.1f  %s%s" \
            [dict get $row tail] [dict get $row sink] [dict get $row source] \
            [expr {1e6 * [dict get $currents gmc_ota.in]}] [expr {1e6 * [dict get $currents gmc_ota.sink]}] \
            [dict get $row currents gmc_ota] [dict get $row currents total] $least [dict get $row input] \
            [dict get $row noise_nv] [expr {[candidate_fits $spec $row $limit_ma] ? "yes" : "no"}] \
            [expr {$marked ? "  chosen" : ""}]]
    }
    return $lines
}

# The fold ratio of every input device at every corner, and the largest input, as report lines
proc lucidgmc::size::fold_text {result} {
    set spec [dict get $result spec]
    set fold [dict get $spec fold]
    set target [dict get $fold max_input]
    set lines [list [format "fold ratio at %g Vpp, each input device's peak signal current over its folding branch's (at most %g):" \
        $target [dict get $fold most]]]
    lappend lines [format "  %-10s %6s %-6s %8s %10s %9s %6s" device weight corner vid_mV signal_uA fold_uA ratio]
    foreach row [dict get $result fold_rows] {
        lappend lines [format "  %-10s %6.4f %-6s %8.1f %10.1f %9.1f %6.3f" [dict get $row device] \
            [dict get $row weight] [dict get $row corner] [expr {1e3 * [dict get $row vid]}] \
            [expr {1e6 * [dict get $row signal]}] [expr {1e6 * [dict get $row fold]}] [dict get $row ratio]]
    }
    set worst [worst_fold [dict get $result fold_rows]]
    set reach [dict get $result fold_reach]
    lappend lines [format "  worst %.3f (%s at %s); the fold rule holds up to %.3f Vpp: %s" [dict get $worst ratio] \
        [dict get $worst device] [dict get $worst corner] $reach \
        [expr {$reach >= $target ? "ok" : [format "SHORT of %g Vpp by %.3f V" $target [expr {$target - $reach}]]}]]
    return $lines
}

# The largest gate weight at which every fold ratio of SETUPS stays at or under MOST for an input
# of INPUT volts peak to peak, found to 1e-5 between 0 and 1.
proc lucidgmc::size::largest_weight {setups input most} {
    set low 0.0
    set high 1.0
    if {[dict get [worst_fold [fold_rows $setups {any 1.0} $input]] ratio] <= $most} {
        return $high
    }
    while {$high - $low > 1e-5} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [worst_fold [fold_rows $setups [list any $middle] $input]] ratio] <= $most} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
