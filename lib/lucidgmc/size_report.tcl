# Sizing stage: the sizes file and the printed report

namespace eval lucidgmc::size {}

# writing

proc lucidgmc::size::entry_text {entry} {
    set fields {}
    foreach key {device w l nf n strings dummies} {
        if {[dict exists $entry $key]} {
            set value [dict get $entry $key]
            lappend fields $key [expr {[string is double -strict $value] ? [format %g $value] : $value}]
        }
    }
    return "{$fields}"
}

# The sizes file: each cell's groups in the spec's order, then the lines of MORE inside the dict
# and the lines of AFTER below it.
proc lucidgmc::size::sizes_text {spec_path spec charts design {cells {gmc_ota gmc_bias ref_ota}} {more {}} {after {}}} {
    set sizes [dict get $design sizes]
    set lines [list "# written by lucid-gmc size from $spec_path and the charts in $charts; do not edit"]
    lappend lines "# Each entry: kit device, finger width w and length l in um, fingers nf or resistor units n."
    lappend lines "set sizes \{"
    foreach cell $cells {
        lappend lines "    $cell \{"
        dict for {group entry} [dict get $spec $cell] {
            set name $cell.$group
            set out [dict create device [dict get $entry device]]
            if {[dict exists $sizes $name w]} {
                dict set out w [dict get $sizes $name w]
                dict set out l [dict get $entry l]
                dict set out nf [dict get $sizes $name nf]
            } elseif {[dict exists $sizes $name n]} {
                dict set out w [dict get $entry w]
                dict set out l [dict get $entry l]
                dict set out n [dict get $sizes $name n]
            } else {
                foreach key {w l nf n dummies} {
                    if {[dict exists $entry $key]} { dict set out $key [dict get $entry $key] }
                }
            }
            lappend lines [format "        %-9s%s" $group [entry_text $out]]
        }
        lappend lines "    \}"
    }
    lappend lines {*}$more "\}" {*}$after
    return "[join $lines \n]\n"
}

# report

# The names of POINTS in the order of the spec's cells and groups.
proc lucidgmc::size::ordered {spec points} {
    set names {}
    foreach cell {gmc_bias gmc_ota} {
        foreach group [dict keys [dict get $spec $cell]] {
            if {[dict exists $points $cell.$group]} { lappend names $cell.$group }
        }
    }
    return $names
}

proc lucidgmc::size::table_text {spec design points noise share} {
    set lines [list [format "%-17s %-14s %9s %6s %7s %9s %4s %8s %6s %6s" role device ID_uA gm/ID IC \
        W/L_um nf gm_mS VDSsat noise]]
    foreach name [ordered $spec $points] {
        set point [dict get $points $name]
        set entry [role $spec $name]
        set size [dict get $design sizes $name]
        set noise_share [expr {[dict exists $share $name] ? [format "%5.1f%%" [expr {100.0 * [dict get $share $name]}]] : "-"}]
        lappend lines [format "%-17s %-14s %9.2f %6.2f %7.3f %9s %4d %8.4f %6.3f %6s" $name \
            [dict get $entry device] [expr {1e6 * [dict get $point id]}] [dict get $point gm_id] \
            [dict get $point ic] [format "%g/%g" [expr {1e6 * [dict get $size width]}] [dict get $entry l]] \
            [dict get $size nf] [expr {1e3 * [dict get $point gm]}] [dict get $point vdsat] $noise_share]
    }
    return [join $lines \n]
}

proc lucidgmc::size::verdict {pass} {
    return [expr {$pass ? "ok" : "OVER"}]
}

proc lucidgmc::size::report {result} {
    set spec [dict get $result spec]
    set design [dict get $result design]
    set lines {}
    lappend lines [table_text $spec $design [dict get $result points] [dict get $result noise] \
        [dict get $result share]]
    set res [dict get $design sizes gmc_bias.res]
    lappend lines "" [format "bias: ib %.2f uA for a target of %.2f uA; RB %d units, %.0f Ohm (%.0f Ohm ideal)" \
        [expr {1e6 * [dict get $design ib]}] [expr {1e6 * [dict get $design ib_target]}] \
        [dict get $res n] [dict get $res ohm] [dict get $res ideal_ohm]]
    set currents [dict get $design currents]
    set nominal [expr {[dict get $spec gmc_ota src_c ratio] * [dict get $currents gmc_ota.cm_load]}]
    lappend lines [format "CMFB part: %.1f uA needed, %.1f uA with the error amplifier balanced" \
        [expr {1e6 * [dict get $currents gmc_ota.src_c]}] [expr {1e6 * $nominal}]]

    lappend lines "" "headroom (V), at each corner and the worst:"
    set names {stack tail sink source output_low output_high}
    set header [format "%-8s %7s" corner ib_uA]
    foreach name $names { append header [format " %11s" $name] }
    lappend lines $header
    foreach headroom [dict get $result headrooms] {
        set line [format "%-8s %7.2f" [dict get $headroom corner] [expr {1e6 * [dict get $headroom ib]}]]
        foreach name $names { append line [format " %11.3f" [dict get $headroom margins $name]] }
        lappend lines $line
    }
    set line [format "%-8s %7s" worst ""]
    set floor [dict get $spec headroom_min]
    foreach name $names {
        lassign [dict get $result worst $name] margin corner
        append line [format " %6.3f %-4s" $margin $corner]
    }
    lappend lines $line
    set short {}
    dict for {name item} [dict get $result worst] {
        if {[lindex $item 0] < $floor} { lappend short "$name at [lindex $item 1]" }
    }
    lappend lines [format "least margin allowed %.3f V: %s" $floor \
        [expr {$short eq {} ? "ok" : "SHORT: [join $short {, }]"}]]

    lappend lines "" "supply current (mA) against its budget:"
    dict for {name check} [dict get $result budgets] {
        lassign $check value limit pass
        lappend lines [format "  %-8s %6.3f of %6.3f  %s" $name $value $limit [verdict $pass]]
    }

    lappend lines "" {*}[fold_text $result]
    lappend lines "" {*}[fold_trade_text $spec [dict get $result fold_trade] [dict get $result fold_choice] \
        [lindex [dict get $result budgets low_r] 1]]

    lappend lines "" {*}[spread_text $result]

    set noise [dict get $result reference_noise]
    lappend lines "" [format "predicted ref_ota noise at 10 MHz: %.1f nV/rtHz (transistors %.1f, of which flicker %.1f; divider %.1f; sense %.1f; load %.1f)" \
        [dict get $noise total] [dict get $noise transistors] [dict get $noise flicker] \
        [dict get $noise divider] [dict get $noise sense] [dict get $noise load]]
    lappend lines [format "predicted ref_ota IM3 from the pair's gm3: %.2f dBc" [dict get $result im3_dbc]]

    lappend lines "" "input pair at [format %.1f [expr {1e6 * [dict get $currents gmc_ota.in]}]] uA:"
    lappend lines [format "  %6s %7s %6s %8s %7s %9s %10s %9s" gm/ID IC VGS W_um VDSsat tail_V noise_nV IM3_dBc]
    foreach row [dict get $result trade] {
        lappend lines [format "  %6.1f %7.3f %6.3f %8.1f %7.3f %9.3f %10.1f %9.2f" [dict get $row gm_id] \
            [dict get $row ic] [dict get $row vgs] [dict get $row width_um] [dict get $row vdsat] \
            [dict get $row tail_margin] [dict get $row noise_nv] [dict get $row im3_dbc]]
    }

    lappend lines "" "ngspice at the charts' gate voltage against the sized current, and the finger factor:"
    foreach name [ordered $spec [dict get $result points]] {
        set density [dict get $result noise $name]
        set point [dict get $result points $name]
        lappend lines [format "  %-17s ID %+6.2f %%, gm %+6.2f %%, factor %.4f" $name \
            [expr {100.0 * ([dict get $density id] / [dict get $point id] - 1.0)}] \
            [expr {100.0 * ([dict get $density gm] / [dict get $point gm] - 1.0)}] \
            [dict get $result factors $name]]
    }
    return [join $lines \n]
}

proc lucidgmc::size::percent {value} {
    return [format %.2f [expr {100.0 * $value}]]
}

# The bias spread's lines of the report
proc lucidgmc::size::spread_text {result} {
    variable monte_carlo_samples
    set roles {gmc_ota.tail gmc_ota.sink gmc_ota.src_p gmc_ota.cm_tail}
    set spread [dict get $result spread]
    set k [dict get $result design k]
    set lines [list [format "bias spread at tt, one sigma in %%, for each K (the least at or under %s %% is taken):" \
        [percent [dict get $result spec bias spread]]]]
    set header [format "  %3s %8s %6s" K drop_mV core]
    foreach name $roles { append header [format " %8s" [lindex [split $name .] 1]] }
    lappend lines $header
    foreach row [dict get $result k_trade] {
        set line [format "  %3d %8.1f %6s" [dict get $row k] [expr {1e3 * [dict get $row drop]}] \
            [percent [dict get $row spread core]]]
        foreach name $roles { append line [format " %8s" [percent [dict get $row spread currents $name]]] }
        lappend lines "$line[expr {[dict get $row k] == $k ? "  chosen" : ""}]"
    }

    set sensitivity [dict get $spread sensitivity]
    lappend lines [format "  at K = %d, ib moves %.2f %% per mV of core threshold, %.2f %% per %% of PMOS mirror ratio, %.2f %% per %% of resistor (unit %s %%, %d units)" \
        $k [expr {0.1 * [dict get $sensitivity vt]}] [dict get $sensitivity ratio] [dict get $sensitivity resistor] \
        [percent [dict get $result unit_sigma]] [dict get $result design sizes gmc_bias.res n]]
    set sources {MB1 MB2 MB3 MB4 MB5 MB6 own RB}
    set header [format "  %-16s" "parts (%)"]
    foreach source $sources { append header [format " %5s" $source] }
    lappend lines "$header  total"
    foreach name [list core {*}$roles] {
        set line [format "  %-16s" $name]
        foreach source $sources {
            append line [format " %5s" [expr {[dict exists $spread parts $name $source]
                ? [percent [dict get $spread parts $name $source]] : "-"}]]
        }
        set total [expr {$name eq "core" ? [dict get $spread core] : [dict get $spread currents $name]}]
        lappend lines "$line  [percent $total]"
    }
    set samples [dict get $result monte_carlo]
    lappend lines [format "  %-16s %10s %12s %10s" current predicted "$monte_carlo_samples samples" mean_uA]
    foreach name $roles {
        lappend lines [format "  %-16s %9s%% %11s%% %10.2f" $name [percent [dict get $spread currents $name]] \
            [percent [dict get $samples $name sigma]] [expr {1e6 * [dict get $samples $name mean]}]]
    }
    return $lines
}
