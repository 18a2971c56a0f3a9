# The two trims of lin_ota: the Rc phase ladder on the direct path and the balance ladder on the
# aux input divider, sized from the spec's trims and the chosen network

namespace eval lucidgmc::ladders {
    variable rc_keys {bits lsb cap_pf frequency segment_w cap switch}
    variable balance_keys {bits high low step_most branch_w switch inverter}
}

proc lucidgmc::ladders::check_spec {path trims} {
    variable rc_keys
    variable balance_keys
    foreach {part keys} [list rc $rc_keys balance $balance_keys] {
        foreach key $keys {
            if {![dict exists $trims $part $key]} {
                error "size: $path: trims $part has no $key"
            }
        }
        if {![string is integer -strict [dict get $trims $part bits]] || [dict get $trims $part bits] < 1} {
            error "size: $path: trims $part bits must be a whole number of at least 1"
        }
    }
    foreach key {lsb cap_pf frequency segment_w} {
        set value [dict get $trims rc $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "size: $path: trims rc $key is not a positive number: '$value'"
        }
    }
    foreach key {high low step_most branch_w} {
        if {![string is double -strict [dict get $trims balance $key]]} {
            error "size: $path: trims balance $key is not a number: '[dict get $trims balance $key]'"
        }
    }
    if {[dict get $trims balance high] <= [dict get $trims balance low]} {
        error "size: $path: trims balance high must lie above low"
    }
}

# Kit figures the ladders need, at tt: res_high_po against length at each width (slope and end
# resistance), MIM capacitance per um2, and each switch finger's on-resistance (the Rc switch with
# its source at VSS, the balance switch with its source at VCM).
proc lucidgmc::ladders::kit_figures {trims kit vdd vcm} {
    set widths [list [dict get $trims rc segment_w] [dict get $trims balance branch_w]]
    set pieces {}
    foreach width $widths {
        lappend pieces [list $width 2] [list $width 12]
    }
    set ohms [lucidgmc::size::unit_resistances $pieces $kit]

    set lib [lucidgmc::charts::library $kit]
    set lines [list "* lucid-gmc size: ladder capacitor and switches" ".lib \"$lib\" tt" ".temp 27"]
    lappend lines "Vc c 0 dc 0 ac 1" "Xc c 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20"
    set rc_switch [dict get $trims rc switch]
    set balance_switch [dict get $trims balance switch]
    lappend lines "Vg g 0 $vdd" "Vs1 s1 0 0" "Vd1 d1 s1 1m" "Vs2 s2 0 $vcm" "Vd2 d2 s2 1m"
    foreach {name drain source entry} [list 1 d1 s1 $rc_switch 2 d2 s2 $balance_switch] {
        lappend lines "XS$name $drain g $source 0 sky130_fd_pr__[dict get $entry device]\
            L=[dict get $entry l] W=[dict get $entry w] nf=1"
    }
    lappend lines ".control" "op"
    lappend lines "let switch_1 = 1m / i(vd1)" "let switch_2 = 1m / i(vd2)" "print switch_1" "print switch_2"
    lappend lines "ac lin 1 1Meg 1Meg" "let farad_1 = -imag(i(vc)) / (2 * pi * 1Meg) / 400" "print farad_1"
    lappend lines ".endc" ".end"

    set collect {apply {{folder} {
        list [lucidgmc::size::read_printed 2 switch $folder] [lucidgmc::size::read_printed 1 farad $folder]
    }}}
    set job [dict create name ladders deck "[join $lines \n]\n" collect $collect]
    lassign [lindex [lucidgmc::runs::batches size [list $job] $lucidgmc::size::run_folder 1] 0] switches farads

    set figures [dict create farad_per_um2 [lindex $farads 0] \
        rc_switch_ohm [expr {abs([lindex $switches 0])}] balance_switch_ohm [expr {abs([lindex $switches 1])}]]
    foreach part {rc balance} width $widths {
        set short [expr {abs([dict get $ohms [list $width 2]])}]
        set long [expr {abs([dict get $ohms [list $width 12]])}]
        set slope [expr {($long - $short) / 10.0}]
        dict set figures $part slope $slope
        dict set figures $part end [expr {$short - 2.0 * $slope}]
    }
    return $figures
}

# Length in um, on a 0.01 um grid, of a res_high_po piece of OHM on the line {slope end}.
proc lucidgmc::ladders::length_for {line ohm} {
    set length [expr {(double($ohm) - [dict get $line end]) / [dict get $line slope]}]
    if {$length < 1.0} {
        error "size: a res_high_po piece of [format %.0f $ohm] Ohm would be [format %.2f $length] um long, under 1 um"
    }
    return [expr {round($length * 100.0) / 100.0}]
}

proc lucidgmc::ladders::ohm_at {line length} {
    return [expr {[dict get $line end] + [dict get $line slope] * $length}]
}

# Rc: binary segments of one LSB each, bit k of 2^k segments in series and bypassed by a switch of
# 2^(bits-1-k) fingers, so every bit's switch is the same share of its segments. The bits run from
# the MSB at the capacitor to the LSB at VSS, so the widest switch sits where its capacitance
# does not load the network. The capacitor puts x = 2 pi f Rc C at 1 in the middle of the code
# range, where a step of Rc moves the phase and leaves the magnitude alone to first order.
proc lucidgmc::ladders::rc_design {trims figures} {
    set rc [dict get $trims rc]
    set bits [dict get $rc bits]
    set unit_f [expr {[dict get $figures farad_per_um2] * [dict get $rc cap w] * [dict get $rc cap l]}]
    set caps [expr {max(1, round([dict get $rc cap_pf] * 1e-12 / $unit_f))}]
    set farad [expr {$caps * $unit_f}]
    set omega [expr {2.0 * acos(-1) * [dict get $rc frequency]}]
    set nominal [expr {1.0 / ($omega * $farad)}]
    set line [dict get $figures rc]
    set length [length_for $line [expr {[dict get $rc lsb] * $nominal}]]
    set segment [ohm_at $line $length]

    set finger [dict get $figures rc_switch_ohm]
    set codes [expr {1 << $bits}]
    set values [rc_values $segment $finger $bits]
    set middle 0
    for {set code 1} {$code < $codes} {incr code} {
        if {abs([lindex $values $code] - $nominal) < abs([lindex $values $middle] - $nominal)} {
            set middle $code
        }
    }
    return [dict create caps $caps farad $farad nominal $nominal length $length segment $segment \
        values $values middle $middle switch_share [expr {$finger / (1 << ($bits - 1)) / $segment}] \
        lsb_share [expr {([lindex $values 0] - [lindex $values 1]) / $nominal}]]
}

# Rc at every code: bit k is 2^k segments, shorted where it is set by a switch of 2^(bits-1-k)
# fingers
proc lucidgmc::ladders::rc_values {segment finger bits} {
    set values {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set ohm 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set series [expr {(1 << $bit) * $segment}]
            if {$code & (1 << $bit)} {
                set switch [expr {$finger / (1 << ($bits - 1 - $bit))}]
                set series [expr {$series * $switch / ($series + $switch)}]
            }
            set ohm [expr {$ohm + $series}]
        }
        lappend values $ohm
    }
    return $values
}

# Balance: binary branches from the aux gate, each switched to the input or to VCM, so that the
# divider's source resistance, and with it the aux gate's pole, is the same at every code. Code 0
# puts every branch on VCM (k2 at LOW), the last code every branch on the input (k2 at HIGH), and
# k2 steps evenly between. Bit k is 2^(bits-1-k) unit pieces in series with switches of 2^k
# fingers, so the switch is the same share of every branch. What the units leave of the range is
# made up by a fixed branch of unit pieces to the input or to VCM, left out under a quarter step.
proc lucidgmc::ladders::balance_design {trims figures top_ohm bottom_ohm} {
    set balance [dict get $trims balance]
    set bits [dict get $balance bits]
    set codes [expr {1 << $bits}]
    set g_top [expr {1.0 / $top_ohm}]
    set g_bottom [expr {1.0 / $bottom_ohm}]
    set k2 [expr {$g_top / ($g_top + $g_bottom)}]
    set low [expr {$k2 * (1.0 + [dict get $balance low])}]
    set high [expr {$k2 * (1.0 + [dict get $balance high])}]
    if {$low >= $k2 || $high <= $k2} {
        error "size: the balance range must reach from below the divider's own k2 to above it"
    }

    # total conductance S at the aux gate: low S = top + fixed, (high - low) S = the branches
    set total [expr {$g_bottom / (1.0 - $high)}]
    set g_span [expr {($high - $low) * $total}]
    set g_step [expr {$g_span / ($codes - 1)}]
    set g_fixed [expr {$low * $total - $g_top}]
    set fixed_side none
    if {abs($g_fixed) >= 0.25 * $g_step} {
        set fixed_side [expr {$g_fixed > 0 ? "input" : "vcm"}]
    }

    # pieces on the kit's line, and the conductances they really give
    set line [dict get $figures balance]
    set unit_length [length_for $line [expr {1.0 / ((1 << ($bits - 1)) * $g_step)}]]
    set unit_ohm [ohm_at $line $unit_length]
    set switch_share [expr {[dict get $figures balance_switch_ohm] / (1 << ($bits - 1)) / $unit_ohm}]
    set g_step_built [expr {1.0 / ((1 << ($bits - 1)) * $unit_ohm * (1.0 + $switch_share))}]
    set fixed_units 0
    set g_to_input 0.0
    set g_to_vcm 0.0
    if {$fixed_side ne "none"} {
        set fixed_units [expr {max(1, round(1.0 / (abs($g_fixed) * $unit_ohm)))}]
        set g_built [expr {1.0 / ($fixed_units * $unit_ohm)}]
        if {$fixed_side eq "input"} { set g_to_input $g_built } else { set g_to_vcm $g_built }
    }

    set values {}
    set largest 0.0
    set g_all [expr {$g_top + $g_bottom + $g_to_input + $g_to_vcm + ($codes - 1) * $g_step_built}]
    for {set code 0} {$code < $codes} {incr code} {
        lappend values [expr {($g_top + $g_to_input + $code * $g_step_built) / $g_all}]
        if {$code > 0} {
            set step [expr {[lindex $values end] / [lindex $values end-1] - 1.0}]
            set largest [expr {max($largest, $step)}]
        }
    }
    if {$largest > [dict get $balance step_most]} {
        error "size: a balance step of [format %.2f [expr {100.0 * $largest}]] % of k2 is over\
            [format %.2f [expr {100.0 * [dict get $balance step_most]}]] %; more bits are needed"
    }
    return [dict create k2 $k2 values $values largest_step $largest unit_length $unit_length \
        unit_ohm $unit_ohm fixed_side $fixed_side fixed_units $fixed_units switch_share $switch_share \
        source_ohm [expr {1.0 / $g_all}]]
}

# Entries for the sizes file, the trims line written below it and the report's lines.
proc lucidgmc::ladders::design {trims kit vdd vcm top_ohm bottom_ohm} {
    set figures [kit_figures $trims $kit $vdd $vcm]
    set rc [rc_design $trims $figures]
    set balance [balance_design $trims $figures $top_ohm $bottom_ohm]
    set rc_spec [dict get $trims rc]
    set balance_spec [dict get $trims balance]

    set entries [dict create \
        rc_cap [dict create device cap_mim_m3_1 w [dict get $rc_spec cap w] l [dict get $rc_spec cap l] n [dict get $rc caps]] \
        rc_segment [dict create device res_high_po w [dict get $rc_spec segment_w] l [dict get $rc length] n 1] \
        rc_switch [dict merge [dict get $rc_spec switch] {nf 1}] \
        bal_unit [dict create device res_high_po w [dict get $balance_spec branch_w] l [dict get $balance unit_length] n 1] \
        bal_switch [dict merge [dict get $balance_spec switch] {nf 1}] \
        bal_inv_p [dict merge [dict get $balance_spec inverter p] {nf 1}] \
        bal_inv_n [dict merge [dict get $balance_spec inverter n] {nf 1}]]
    if {[dict get $balance fixed_side] ne "none"} {
        dict set entries bal_fixed [dict create device res_high_po w [dict get $balance_spec branch_w] \
            l [dict get $balance unit_length] n [dict get $balance fixed_units]]
    }

    set rc_values [dict get $rc values]
    set k2_values [dict get $balance values]
    set trims_line [format "set trims {rc_bits %d rc_middle %d rc_nominal_ohm %.0f bal_bits %d bal_fixed %s bal_k2_first %.4f bal_k2_last %.4f}" \
        [dict get $rc_spec bits] [dict get $rc middle] [dict get $rc nominal] [dict get $balance_spec bits] \
        [dict get $balance fixed_side] [lindex $k2_values 0] [lindex $k2_values end]]

    set lines {}
    lappend lines [format "Rc ladder: C %.2f pF per side (%d units of %gx%g um), x = 1 at %.0f Ohm for %g MHz" \
        [expr {1e12 * [dict get $rc farad]}] [dict get $rc caps] [dict get $rc_spec cap w] [dict get $rc_spec cap l] \
        [dict get $rc nominal] [expr {[dict get $rc_spec frequency] / 1e6}]]
    lappend lines [format "  segment %.1f Ohm (%g x %g um), a step of %.2f %% of the nominal Rc; switch finger %.0f Ohm, %.3f of each bit" \
        [dict get $rc segment] [dict get $rc_spec segment_w] [dict get $rc length] \
        [expr {100.0 * [dict get $rc lsb_share]}] [dict get $figures rc_switch_ohm] \
        [dict get $rc switch_share]]
    lappend lines [format "  Rc from %.0f Ohm (code 0) to %.0f Ohm (code %d), x from %.2f to %.2f; nominal at code %d (%.0f Ohm)" \
        [lindex $rc_values 0] [lindex $rc_values end] [expr {[llength $rc_values] - 1}] \
        [expr {[lindex $rc_values 0] / [dict get $rc nominal]}] [expr {[lindex $rc_values end] / [dict get $rc nominal]}] \
        [dict get $rc middle] [lindex $rc_values [dict get $rc middle]]]
    lappend lines [format "Balance: k2 %.4f from the units; unit piece %.0f Ohm (%g x %g um); fixed branch %s; source resistance %.0f Ohm at every code" \
        [dict get $balance k2] [dict get $balance unit_ohm] [dict get $balance_spec branch_w] [dict get $balance unit_length] \
        [expr {[dict get $balance fixed_side] eq "none" ? "none" : "of [dict get $balance fixed_units] pieces to [dict get $balance fixed_side]"}] \
        [dict get $balance source_ohm]]
    lappend lines [format "  k2 from %.4f (code 0, %+.2f %%) to %.4f (code %d, %+.2f %%), largest step %.2f %%; switch finger %.0f Ohm, %.4f of each branch" \
        [lindex $k2_values 0] [expr {100.0 * ([lindex $k2_values 0] / [dict get $balance k2] - 1.0)}] \
        [lindex $k2_values end] [expr {[llength $k2_values] - 1}] \
        [expr {100.0 * ([lindex $k2_values end] / [dict get $balance k2] - 1.0)}] \
        [expr {100.0 * [dict get $balance largest_step]}] [dict get $figures balance_switch_ohm] \
        [dict get $balance switch_share]]
    return [dict create entries $entries trims_line $trims_line lines $lines rc $rc balance $balance figures $figures]
}
