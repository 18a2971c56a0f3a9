# The first lin_ota network: unit counts of R1, R2, R and the aux divider from the cancellation
# condition and the noise budget

namespace eval lucidgmc::network {
    variable boltzmann 1.380649e-23
    variable top_keys {design kit core limits max_input budgets unit search candidates trims}
    variable budget_keys {lin_ota_ma low_r_rise transistors_nv resistors_nv rc_reserve_nv total_nv
        extracted_rise crossing_rise cmfb_peak_db k2_error}
}

# The differential half circuit at low frequency. Nodes: m (main gate), a (aux gate), x (aux
# output). Per side, R1 runs from the input to m, R2 from m to the opposite aux output (-x), the
# aux divider (top, bottom) from the input to a and from a to VCM, and R and the aux cell's sense
# resistor Rs from x to VCM. The aux OTA puts gm*a into x. Returns m for input V and currents
# INJECT {m i_m a i_a x i_x} into the nodes.
proc lucidgmc::network::solve {net gm v inject} {
    dict with net {}
    set gm1 [expr {1.0 / $r1}]
    set gm2 [expr {1.0 / $r2}]
    foreach node {m a x} { set i($node) [expr {[dict exists $inject $node] ? [dict get $inject $node] : 0.0}] }

    set a [expr {($v / $top + $i(a)) / (1.0 / $top + 1.0 / $bottom)}]
    # m: -(g1 + g2) m - g2 x = -g1 v - i_m
    # x: -g2 m - (g2 + 1/R + 1/Rs) x = -i_x - gm a
    set a11 [expr {-($gm1 + $gm2)}]
    set a12 [expr {-$gm2}]
    set b1 [expr {-$gm1 * $v - $i(m)}]
    set a21 [expr {-$gm2}]
    set a22 [expr {-($gm2 + 1.0 / $r + 1.0 / $rs)}]
    set b2 [expr {-$i(x) - $gm * $a}]
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    set m [expr {($b1 * $a22 - $a12 * $b2) / $det}]
    set x [expr {($a11 * $b2 - $b1 * $a21) / $det}]
    return [dict create m $m a $a x $x]
}

# The network's linear figures: alpha = m/v (so Geff = gm alpha), k1 and u as the cancellation
# sees them, the k2 that cancels, and the transfer from a current into each node to m.
proc lucidgmc::network::analyse {net gm} {
    set alpha [dict get [solve $net $gm 1.0 {}] m]
    set plain [dict get [solve [dict replace $net] 0.0 1.0 {}] m]
    set h_x [dict get [solve $net $gm 0.0 {x 1.0}] m]
    set h_m [dict get [solve $net $gm 0.0 {m 1.0}] m]
    set h_a [dict get [solve $net $gm 0.0 {a 1.0}] m]
    set u [expr {-$gm * $h_x}]
    set k1 $plain
    set k2 [expr {$k1 / ($u + pow($u, 1.0 / 3.0))}]
    return [dict create alpha $alpha k1 $k1 u $u k2_cancel $k2 h_m $h_m h_a $h_a h_x $h_x]
}

# k1 and k2 in the ideal voltage-summing limit with u = (1 - k1) gm R
proc lucidgmc::network::ideal {k1 u} {
    return [dict create k1 $k1 u $u k2 [expr {$k1 / ($u + pow($u, 1.0 / 3.0))}]]
}

# The aux divider of at most MOST units that comes nearest to K2, the smaller of equal ones.
proc lucidgmc::network::divider {k2 most} {
    set best {}
    for {set total 2} {$total <= $most} {incr total} {
        for {set bottom 1} {$bottom < $total} {incr bottom} {
            set error [expr {abs(double($bottom) / $total - $k2) / $k2}]
            if {$best eq {} || $error < [lindex $best 2] - 1e-12} {
                set best [list [expr {$total - $bottom}] $bottom $error]
            }
        }
    }
    return $best
}

# Noise at 10 MHz referred to the differential input (V^2/Hz), by group. OTA is the bare OTA's own
# input-referred noise, transistors and sense resistors apart.
proc lucidgmc::network::noise {net gm figures ota load_ohm} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * 300.15}]
    set alpha [dict get $figures alpha]
    set h_m [dict get $figures h_m]
    set h_a [dict get $figures h_a]
    set h_x [dict get $figures h_x]
    set u [dict get $figures u]
    set scale [expr {1.0 / ($alpha * $alpha)}]
    set transistors [dict get $ota transistors]
    set sense [dict get $ota parts sense]
    # a resistor noise current on both sides, differential at m, over alpha squared
    set resistor [list apply {{four_kt ohm h scale} {expr {2.0 * $h * $h * $four_kt / $ohm * $scale}}} $four_kt]
    dict with net {}
    set parts [dict create \
        main [expr {$transistors * $scale}] \
        aux [expr {$u * $u * $transistors * $scale}] \
        r1 [{*}$resistor $r1 $h_m $scale] \
        r2 [{*}$resistor $r2 [expr {$h_m + $h_x}] $scale] \
        r_aux [{*}$resistor $r $h_x $scale] \
        divider [expr {[{*}$resistor $top $h_a $scale] + [{*}$resistor $bottom $h_a $scale]}] \
        sense [expr {(1.0 + $u * $u) * $sense * $scale}] \
        load [expr {4.0 * $four_kt / $load_ohm / ($gm * $gm) * $scale}]]
    set groups [dict create \
        transistors [expr {[dict get $parts main] + [dict get $parts aux]}] \
        resistors [expr {[dict get $parts r1] + [dict get $parts r2] + [dict get $parts r_aux]
            + [dict get $parts divider] + [dict get $parts sense]}] \
        load [dict get $parts load]]
    dict set groups total [expr {[dict get $groups transistors] + [dict get $groups resistors]
        + [dict get $groups load]}]
    set nv [dict create]
    dict for {name value} [dict merge $parts $groups] {
        dict set nv $name [expr {1e9 * sqrt($value)}]
    }
    return $nv
}

# Differential input resistance of the network (ohm).
proc lucidgmc::network::input_resistance {net gm} {
    set nodes [solve $net $gm 1.0 {}]
    set current [expr {(1.0 - [dict get $nodes m]) / [dict get $net r1]
        + (1.0 - [dict get $nodes a]) / [dict get $net top]}]
    return [expr {2.0 / $current}]
}

# Peak loop gain of the aux OTA's CMFB (dB): its loop transconductance into the common-mode load
# of each aux output, R in parallel with R2 and R1 back to the input source.
proc lucidgmc::network::cmfb_peak_db {net g_cmfb} {
    dict with net {}
    set load [expr {1.0 / (1.0 / $r + 1.0 / ($r1 + $r2))}]
    return [expr {20.0 * log10($g_cmfb * $load)}]
}

# One candidate network from unit counts, with every figure the search weighs.
# The aux divider is STRINGS parallel strings of top and bottom units each.
proc lucidgmc::network::candidate {counts unit_ohm rs gm g_cmfb ota load_ohm most_divider {strings 1}} {
    lassign $counts n1 n2 nr
    set net [dict create r1 [expr {$n1 * $unit_ohm}] r2 [expr {$n2 * $unit_ohm}] \
        r [expr {$nr * $unit_ohm}] rs $rs top 1.0 bottom 1.0]
    set figures [analyse $net $gm]
    set k2 [dict get $figures k2_cancel]
    if {$k2 <= 0 || $k2 >= 1} {
        return {}
    }
    lassign [divider $k2 $most_divider] top bottom k2_error
    dict set net top [expr {double($top) * $unit_ohm / $strings}]
    dict set net bottom [expr {double($bottom) * $unit_ohm / $strings}]
    set figures [analyse $net $gm]
    # the built divider's k2 and the alpha it gives
    set k2_built [expr {double($bottom) / ($top + $bottom)}]
    set alpha [dict get [solve $net $gm 1.0 {}] m]
    dict set figures alpha $alpha
    return [dict create counts [list $n1 $n2 $nr $top $bottom] net $net figures $figures \
        k2_built $k2_built k2_error $k2_error geff [expr {$gm * $alpha}] \
        noise [noise $net $gm $figures $ota $load_ohm] \
        rin [input_resistance $net $gm] cmfb_db [cmfb_peak_db $net $g_cmfb]]
}

# The resistor budget left to the dividers and R once the Rc network's share is kept aside.
proc lucidgmc::network::resistor_room {budgets} {
    return [expr {sqrt([dict get $budgets resistors_nv] ** 2 - [dict get $budgets rc_reserve_nv] ** 2)}]
}

# Whether a candidate meets every budget of the spec and, with FOLD a dict of the largest gate
# weight that the core's fold rule allows (weight) and the balance range's top (high), the fold rule
# at its main gate and at its aux gate with the balance code at the top of its range.
proc lucidgmc::network::meets {candidate budgets {fold {}}} {
    set noise [dict get $candidate noise]
    if {$fold ne {}} {
        set aux [expr {[dict get $candidate k2_built] * (1.0 + [dict get $fold high])}]
        if {max([dict get $candidate figures alpha], $aux) > [dict get $fold weight]} {
            return 0
        }
    }
    set total_most [dict get $budgets total_nv]
    if {[dict exists $budgets row_nv]} {
        set total_most [expr {min($total_most, [dict get $budgets row_nv]
            / ([dict get $budgets extracted_rise] * [dict get $budgets crossing_rise]))}]
    }
    return [expr {[dict get $noise transistors] <= [dict get $budgets transistors_nv]
        && [dict get $noise resistors] <= [resistor_room $budgets]
        && [dict get $noise total] <= $total_most
        && [dict get $candidate cmfb_db] <= [dict get $budgets cmfb_peak_db]
        && [dict get $candidate k2_error] <= [dict get $budgets k2_error]}]
}

proc lucidgmc::network::read_spec {path} {
    variable top_keys
    variable budget_keys
    set spec [lucidgmc::read_dict size $path spec $top_keys [list budgets $budget_keys unit {w l dummies}]]
    set dummies [dict get $spec unit dummies]
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies % 2} {
        error "size: $path: unit dummies must be an even whole number, one half at each end of a row"
    }
    foreach key {most most_divider} {
        if {![dict exists $spec search $key] || ![string is integer -strict [dict get $spec search $key]]} {
            error "size: $path: search needs a whole number $key"
        }
    }
    if {![dict exists $spec search alpha_spread] || ![string is double -strict [dict get $spec search alpha_spread]]} {
        error "size: $path: search needs alpha_spread"
    }
    if {![dict exists $spec search divider_strings] || ![string is integer -strict [dict get $spec search divider_strings]]
            || [dict get $spec search divider_strings] < 1} {
        error "size: $path: search needs a whole number divider_strings of at least 1"
    }
    if {![lucidgmc::spread::positive [dict get $spec max_input]]} {
        error "size: $path: max_input is not a positive number"
    }
    lucidgmc::ladders::check_spec $path [dict get $spec trims]
    return $spec
}

# Every network of up to MOST units per resistor, and the one of least alpha that meets the budgets.
proc lucidgmc::network::search {spec unit_ohm rs gm g_cmfb ota load_ohm {fold {}}} {
    set most [dict get $spec search most]
    set most_divider [dict get $spec search most_divider]
    set strings [dict get $spec search divider_strings]
    set budgets [dict get $spec budgets]
    set all {}
    for {set n1 1} {$n1 <= $most} {incr n1} {
        for {set n2 1} {$n2 <= $most} {incr n2} {
            for {set nr 1} {$nr <= $most} {incr nr} {
                set candidate [candidate [list $n1 $n2 $nr] $unit_ohm $rs $gm $g_cmfb $ota $load_ohm $most_divider $strings]
                if {$candidate eq {}} continue
                dict set candidate meets [meets $candidate $budgets $fold]
                lappend all $candidate
            }
        }
    }
    return [dict create all $all chosen [choose $all [dict get $spec search alpha_spread]]]
}

# The feasible network of least alpha, because the OTAs' fifth-order residue grows as alpha to the
# fourth; among those within SPREAD of that alpha, the one of highest input resistance, which the
# stages that drive lin_ota need; then the fewest units.
proc lucidgmc::network::choose {all spread} {
    set least {}
    foreach candidate $all {
        if {![dict get $candidate meets]} continue
        set alpha [dict get $candidate figures alpha]
        if {$least eq {} || $alpha < $least} { set least $alpha }
    }
    if {$least eq {}} {
        return {}
    }
    set chosen {}
    foreach candidate $all {
        if {![dict get $candidate meets]
                || [dict get $candidate figures alpha] > $least * (1.0 + $spread)} continue
        if {$chosen eq {} || [better $candidate $chosen]} { set chosen $candidate }
    }
    return $chosen
}

# Higher input resistance first, then the fewest units.
proc lucidgmc::network::better {a b} {
    set rin_a [dict get $a rin]
    set rin_b [dict get $b rin]
    if {abs($rin_a - $rin_b) > 1e-6 * $rin_b} {
        return [expr {$rin_a > $rin_b}]
    }
    return [expr {[tcl::mathop::+ {*}[dict get $a counts]] < [tcl::mathop::+ {*}[dict get $b counts]]}]
}

# Least alpha first, then the fewest units.
proc lucidgmc::network::smaller {a b} {
    set alpha_a [dict get $a figures alpha]
    set alpha_b [dict get $b figures alpha]
    if {abs($alpha_a - $alpha_b) > 1e-9} {
        return [expr {$alpha_a < $alpha_b}]
    }
    return [expr {[tcl::mathop::+ {*}[dict get $a counts]] < [tcl::mathop::+ {*}[dict get $b counts]]}]
}

# The dissertation's point as built: R2 twice R1 (k1 = 2/3) and the R that brings u nearest 1.
proc lucidgmc::network::dissertation {all} {
    set best {}
    foreach candidate $all {
        lassign [dict get $candidate counts] n1 n2
        if {$n2 != 2 * $n1} continue
        set distance [expr {abs([dict get $candidate figures u] - 1.0)}]
        if {$best eq {} || $distance < [lindex $best 0] - 1e-9
                || (abs($distance - [lindex $best 0]) <= 1e-9
                    && [dict get $candidate noise total] < [dict get [lindex $best 1] noise total])} {
            set best [list $distance $candidate]
        }
    }
    return [lindex $best 1]
}

# For each band of u between the EDGES, the feasible network of least alpha.
proc lucidgmc::network::by_band {all edges} {
    set result {}
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        set low [lindex $edges $i]
        set high [lindex $edges [expr {$i + 1}]]
        set best {}
        foreach candidate $all {
            set u [dict get $candidate figures u]
            if {$u < $low || $u >= $high || ![dict get $candidate meets]} continue
            if {$best eq {} || [smaller $candidate $best]} { set best $candidate }
        }
        if {$best ne {}} { lappend result [list "u $low-$high" $best] }
    }
    return $result
}

proc lucidgmc::network::row_text {label candidate} {
    lassign [dict get $candidate counts] n1 n2 nr top bottom
    set figures [dict get $candidate figures]
    set noise [dict get $candidate noise]
    set alpha [dict get $figures alpha]
    set residual [expr {($alpha ** 3 - [dict get $figures u] * [dict get $candidate k2_built] ** 3) / $alpha ** 3}]
    return [format "%-22s %2d %2d %2d %2d %2d  %5.3f %5.3f %5.3f %5.3f %6.3f %6.2f  %5.1f %5.1f %5.1f %5.1f %5.1f %5.1f  %5.2f %6.1f %3s" \
        $label $n1 $n2 $nr $top $bottom [dict get $figures k1] [dict get $figures u] \
        [dict get $candidate k2_built] $alpha [expr {1e3 * [dict get $candidate geff]}] \
        [expr {100.0 * $residual}] \
        [dict get $noise main] [dict get $noise aux] [dict get $noise transistors] \
        [dict get $noise resistors] [dict get $noise load] [dict get $noise total] \
        [expr {[dict get $candidate rin] / 1e3}] [dict get $candidate cmfb_db] \
        [expr {[dict get $candidate meets] ? "yes" : "no"}]]
}

# lin_ota: the core of the spec's core file and the first network, into OUT_PATH.
proc lucidgmc::network::linearized {spec_path out_path} {
    set spec [read_spec $spec_path]
    set core [lucidgmc::size::core [dict get $spec core]]
    set reasons [lucidgmc::size::shortfalls $core]
    if {$reasons ne {}} {
        error "size: [dict get $spec core]: [join $reasons {; }]"
    }
    set limits [lucidgmc::limits::read [dict get $spec limits]]
    set budgets [dict get $spec budgets]
    set unit [list [dict get $spec unit w] [dict get $spec unit l]]
    set unit_ohm [dict get [lucidgmc::size::unit_resistances [list $unit] [dict get $spec kit]] $unit]
    set core_spec [dict get $core spec]
    set sense [list [dict get $core_spec gmc_ota cm_sense w] [dict get $core_spec gmc_ota cm_sense l]]
    set rs [expr {[dict get $core_spec gmc_ota cm_sense n] * [dict get $core unit_ohm $sense]}]
    set gm [dict get $core points gmc_ota.in gm]
    set g_cmfb [dict get $core g_cmfb]
    set load_ohm [dict get $core_spec load r]

    # the fold rule's largest gate weight on this core at the spec's largest input
    set core_fold [dict get $core_spec fold]
    set max_input [dict get $spec max_input]
    set fold [dict create high [dict get $spec trims balance high] weight [lucidgmc::size::largest_weight \
        [dict get $core fold_setups] $max_input [dict get $core_fold most]]]

    # the noise row, at the worst crossing and after extraction, bounds the total too
    dict set spec budgets row_nv [lucidgmc::limits::bound $limits noise max]
    set found [search $spec $unit_ohm $rs $gm $g_cmfb [dict get $core ota] $load_ohm $fold]
    set chosen [dict get $found chosen]
    if {$chosen eq {}} {
        error "size: $spec_path: no network of up to [dict get $spec search most] units meets the budgets"
    }
    set all [dict get $found all]

    # supply and noise against the specification's rows
    set core_ma [dict get $core currents gmc_ota]
    set bias_ma [dict get $core currents bias]
    set total_ma [expr {2.0 * $core_ma + $bias_ma}]
    set idd_limit [lucidgmc::limits::bound $limits idd max]
    set noise_limit [lucidgmc::limits::bound $limits noise max]
    set checks [dict create \
        supply [list $total_ma [dict get $budgets lin_ota_ma] [expr {$total_ma <= [dict get $budgets lin_ota_ma]}]] \
        low_r [list [expr {$total_ma * [dict get $budgets low_r_rise]}] $idd_limit \
            [expr {$total_ma * [dict get $budgets low_r_rise] <= $idd_limit}]] \
        noise [list [expr {[dict get $chosen noise total] * [dict get $budgets extracted_rise]
                * [dict get $budgets crossing_rise]}] $noise_limit \
            [expr {[dict get $chosen noise total] * [dict get $budgets extracted_rise]
                * [dict get $budgets crossing_rise] <= $noise_limit}]]]
    set failed {}
    dict for {name check} $checks {
        if {![lindex $check 2]} { lappend failed [format "%s (%.3f of %.3f)" $name {*}[lrange $check 0 1]] }
    }
    if {$failed ne {}} {
        error "size: $spec_path: the chosen network fails [join $failed {, }]"
    }

    # report
    set lines [list [format "network unit: res_high_po %g/%g um, %.1f Ohm; aux sense %.0f Ohm per side; gm %.4f mS; CMFB %.4f mS" \
        [dict get $spec unit w] [dict get $spec unit l] $unit_ohm $rs [expr {1e3 * $gm}] [expr {1e3 * $g_cmfb}]]]
    lappend lines "" [format "%-22s %2s %2s %2s %2s %2s  %5s %5s %5s %5s %6s %6s  %5s %5s %5s %5s %5s %5s  %5s %6s %3s" \
        network n1 n2 nR nt nb k1 u k2 alpha Geff_mS resid% main aux trans resis load total Rin_k cmfb_dB ok]
    lappend lines [row_text "dissertation point" [dissertation $all]]
    foreach item [by_band $all [dict get $spec candidates]] {
        lappend lines [row_text [lindex $item 0] [lindex $item 1]]
    }
    lappend lines [row_text "chosen" $chosen]

    # the ideal relation on the chosen resistors: k1 from R1 and R2, u from R and the sense resistor
    lassign [dict get $chosen counts] n1 n2 nr
    set k1_ideal [expr {double($n2) / ($n1 + $n2)}]
    set load [expr {1.0 / (1.0 / ($nr * $unit_ohm) + 1.0 / $rs)}]
    set ideal [ideal $k1_ideal [expr {(1.0 - $k1_ideal) * $gm * $load}]]
    lappend lines "" [format "chosen: k2 %.4f built, %.4f from the loaded network, %.4f from the ideal relation (k1 %.4f, u %.4f)" \
        [dict get $chosen k2_built] [dict get $chosen figures k2_cancel] [dict get $ideal k2] \
        [dict get $ideal k1] [dict get $ideal u]]
    dict for {name check} $checks {
        lassign $check value limit pass
        lappend lines [format "  %-7s %7.3f of %7.3f  ok" $name $value $limit]
    }
    lappend lines [format "  noise at the schematic budgets: transistors %.1f of %g, resistors %.1f of %.1f (%g less %g for the Rc network), total %.1f of %g nV/rtHz" \
        [dict get $chosen noise transistors] [dict get $budgets transistors_nv] \
        [dict get $chosen noise resistors] [resistor_room $budgets] [dict get $budgets resistors_nv] \
        [dict get $budgets rc_reserve_nv] [dict get $chosen noise total] [dict get $budgets total_nv]]

    # trims
    lassign [dict get $chosen counts] n1 n2 nr top bottom
    set vdd [dict get [lucidgmc::limits::corners $limits] tt vdd]
    set strings [dict get $spec search divider_strings]
    set ladders [lucidgmc::ladders::design [dict get $spec trims] [dict get $spec kit] \
        $vdd [dict get $core_spec vcm] [dict get $chosen net top] [dict get $chosen net bottom]]
    lappend lines "" {*}[dict get $ladders lines]

    # the fold rule at the main gate and at the aux gate at the balance range's top
    set k2_top [tcl::mathfunc::max {*}[dict get $ladders balance values]]
    set fold_rows [lucidgmc::size::fold_rows [dict get $core fold_setups] \
        [dict create main [dict get $chosen figures alpha] aux $k2_top] $max_input]
    set worst [lucidgmc::size::worst_fold $fold_rows]
    lappend lines "" [format "fold ratio at %g Vpp (at most %g), main gate weight alpha, aux gate weight the top balance code's k2:" \
        $max_input [dict get $core_fold most]]
    lappend lines [format "  %-6s %6s %-6s %8s %10s %9s %6s" device weight corner vid_mV signal_uA fold_uA ratio]
    foreach row $fold_rows {
        lappend lines [format "  %-6s %6.4f %-6s %8.1f %10.1f %9.1f %6.3f" [dict get $row device] \
            [dict get $row weight] [dict get $row corner] [expr {1e3 * [dict get $row vid]}] \
            [expr {1e6 * [dict get $row signal]}] [expr {1e6 * [dict get $row fold]}] [dict get $row ratio]]
    }
    lappend lines [format "  worst %.3f (%s at %s); largest gate weight the core allows %.4f" [dict get $worst ratio] \
        [dict get $worst device] [dict get $worst corner] [dict get $fold weight]]
    if {[dict get $worst ratio] > [dict get $core_fold most]} {
        error "size: $spec_path: the [dict get $worst device] pair's fold ratio is [format %.3f [dict get $worst ratio]] at\
            [dict get $worst corner], over [dict get $core_fold most]\n[join $lines \n]"
    }

    # sizes file
    set pair [dict get $core_spec gmc_ota in]
    set pair_size [dict get $core design sizes gmc_ota.in]
    set pair_entry [lucidgmc::size::entry_text [dict create device [dict get $pair device] \
        w [dict get $pair_size w] l [dict get $pair l] nf [dict get $pair_size nf]]]
    set more [list "    lin_ota \{" \
        [format "        %-11s%s" in_main $pair_entry] [format "        %-11s%s" in_aux $pair_entry]]
    foreach {group count parallel} [list r1 $n1 1 r2 $n2 1 r_aux $nr 1 k2_top $top $strings k2_bottom $bottom $strings] {
        set entry [dict create device res_high_po w [dict get $spec unit w] l [dict get $spec unit l] n $count]
        if {$parallel > 1} {
            dict set entry strings $parallel
        }
        dict set entry dummies [dict get $spec unit dummies]
        lappend more [format "        %-11s%s" $group [lucidgmc::size::entry_text $entry]]
    }

    # the ladders' unit rows get the same end dummies; the fixed balance part shares bal_unit's row
    dict for {group entry} [dict get $ladders entries] {
        if {$group in {rc_segment bal_unit}} {
            dict set entry dummies [dict get $spec unit dummies]
        }
        lappend more [format "        %-11s%s" $group [lucidgmc::size::entry_text $entry]]
    }
    lappend more "    \}"
    set figures [dict get $chosen figures]
    set after [list "" "# the network as the sizing stage saw it: Geff over the pair's gm (alpha), k1 and u of the" \
        "# loaded network, k2 as built" \
        [format "set network {alpha %.4f k1 %.4f u %.4f k2 %.4f geff_ms %.4f rin_ohm %.0f cmfb_peak_db %.2f}" \
            [dict get $figures alpha] [dict get $figures k1] [dict get $figures u] [dict get $chosen k2_built] \
            [expr {1e3 * [dict get $chosen geff]}] [dict get $chosen rin] [dict get $chosen cmfb_db]] \
        "" "# the trims: Rc code nearest x = 1 and its Rc, k2 at the first and last balance codes" \
        [dict get $ladders trims_line]]
    lucidgmc::size::write_file $out_path [lucidgmc::size::sizes_text $spec_path $core_spec \
        [dict get $core_spec charts] [dict get $core design] {gmc_ota gmc_bias} $more $after]
    return [dict create core $core chosen $chosen all $all checks $checks unit_ohm $unit_ohm ladders $ladders \
        text "[dict get $core text]\n\n[join $lines \n]"]
}
