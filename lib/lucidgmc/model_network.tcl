# The model's network of the committed lin_ota: resistors and ladders from the sizes file and the
# kit, the OTAs' gm, gate capacitance and output admittance from an ngspice operating point at the
# corner, and their third order from the charts at that point

namespace eval lucidgmc::model {
    variable vdd 1.8
    variable vcm 0.9
    variable load_ohm 1000.0
    variable load_farad 1e-12
    variable frequency 10e6
}

# One ngspice run at CORNER: the pair devices' operating point in lin_ota at the codes BAL and RC,
# and the output admittance of a gmc_ota of its own, its inputs at VCM, at the tone frequency.
proc lucidgmc::model::operating_point {root kit corner bal rc} {
    variable frequency
    set lib [lucidgmc::charts::library $kit]
    set lines [list "* lucid-gmc model: operating point of lin_ota at $corner" ".lib \"$lib\" $corner" \
        ".temp 27" ".param vdd=1.8"]
    foreach cell {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota} {
        lappend lines ".include \"[file join $root build cells $cell.spice]\""
    }
    lappend lines ".include \"[file join $root benches lin_ota_dut.inc]\""
    lappend lines "Xb2 VDD VSS b2n b2p b2pc b2nc gmc_bias" \
        "Xo2 VDD VSS VCM VCM o2p o2n VCM c2 c2 b2n b2p b2pc b2nc gmc_ota" \
        "Iop 0 o2p dc 0 ac 0.5" "Ion 0 o2n dc 0 ac -0.5" \
        "Xb3 VDD VSS b3n b3p b3pc b3nc gmc_bias" \
        "Vi3p i3p VCM dc 0 ac 0.5" "Vi3n i3n VCM dc 0 ac -0.5" \
        "Xo3 VDD VSS i3p i3n o3p o3n VCM c3 c3 b3n b3p b3pc b3nc gmc_ota" \
        "Vs3p o3p VCM 0" "Vs3n o3n VCM 0"
    lappend lines ".control" "set lin_rc_bits = 6" "set lin_bal_bits = 4" "let lin_bal = $bal" "let lin_rc = $rc"
    lappend lines "source [file join $root benches lin_ota_codes.ctl]" "op"
    foreach {name ota} {main xm aux xa} {
        foreach quantity {gm cgg vgs vds vbs id} {
            lappend lines "let ${quantity}_$name = @m.xdut.$ota.xmin1.msky130_fd_pr__nfet_01v8_lvt\[$quantity\]"
            lappend lines "print ${quantity}_$name"
        }
    }
    lappend lines "ac lin 1 $frequency $frequency" "let zout = v(o2p) - v(o2n)" \
        "let zout_re = real(zout)" "let zout_im = imag(zout)" "print zout_re" "print zout_im" \
        "let ota_gm = i(vs3p)" "let ota_gm_re = real(ota_gm)" "let ota_gm_im = imag(ota_gm)" \
        "print ota_gm_re" "print ota_gm_im" ".endc" ".end"
    set names {}
    foreach name {main aux} {
        foreach quantity {gm cgg vgs vds vbs id} { lappend names ${quantity}_$name }
    }
    lappend names zout_re zout_im ota_gm_re ota_gm_im
    set collect [list apply {{names folder} {
        set log [lucidgmc::runs::log $folder]
        set found [dict create]
        foreach name $names {
            if {![regexp -line "^$name = (\\S+)" $log -> value] || ![lucidgmc::runs::finite $value]} {
                error "model: the operating point printed no $name"
            }
            dict set found $name $value
        }
        return $found
    }} $names]
    set job [dict create name op_$corner deck "[join $lines \n]\n" collect $collect]
    return [lindex [lucidgmc::runs::batches model [list $job] [file join $root build runs model] 1] 0]
}

# The pair's third order per half-circuit volt squared, k3 = 4 c3, with c3 from the charts' gm2/ID
# and gm3/ID at the device's VGS and VSB (the pair formula of "Charts", an ideal tail). The pair
# sits at a VDS of about 1.17 V, past the charts' 0.9 V, where the device is deep in saturation,
# so it is read at 0.9 V.
proc lucidgmc::model::pair_k3 {charts corner op name} {
    set row [lucidgmc::charts::point $charts nfet_01v8_lvt $corner 0.5 [expr {min([dict get $op vds_$name], 0.9)}] \
        [expr {-[dict get $op vbs_$name]}] vgs [dict get $op vgs_$name]]
    set g1 [dict get $row gm_id]
    set g2 [dict get $row gm2_id]
    set g3 [dict get $row gm3_id]
    return [expr {4.0 * ($g3 / $g1 - 3.0 * ($g2 / $g1) ** 2) / 24.0}]
}

# Everything but the codes: the network's values, Rc per code and k2 per code with the divider's
# source resistance, which the balance ladder keeps the same at every code.
proc lucidgmc::model::design {root corner charts} {
    variable vdd
    variable vcm
    variable load_ohm
    variable load_farad
    variable frequency
    set sizes [lucidgmc::sizes::read [file join $root design lin_ota.sizes.tcl]]
    set spec [lindex [lucidgmc::read_settings model [file join $root specs lin_ota.tcl] spec] 0]
    set kit [dict get $spec kit]
    set lin [dict get $sizes lin_ota]

    set unit [list [dict get $lin r1 w] [dict get $lin r1 l]]
    foreach group {r2 r_aux k2_top k2_bottom} {
        if {[list [dict get $lin $group w] [dict get $lin $group l]] ne $unit} {
            error "model: $group is not of the network's unit"
        }
    }
    set kept $lucidgmc::size::run_folder
    set lucidgmc::size::run_folder [file join $root build runs model]
    try {
        set unit_ohm [dict get [lucidgmc::size::unit_resistances [list $unit] $kit] $unit]
        set ladders [built_ladders $root $spec $sizes $kit]
    } finally {
        set lucidgmc::size::run_folder $kept
    }
    set top [lucidgmc::sizes::ohms [dict get $lin k2_top] $unit_ohm]
    set bottom [lucidgmc::sizes::ohms [dict get $lin k2_bottom] $unit_ohm]

    lassign [dict get [lucidgmc::trims::read [file join $root design lin_ota.trims.csv] \
        [dict get $ladders bal_codes] [llength [dict get $ladders rc_values]]] rows $corner] bal rc
    set op [operating_point $root $kit $corner $bal $rc]
    dict set ladders recorded [list $bal $rc]
    set w [expr {2.0 * acos(-1.0) * $frequency}]
    set y_out [div [c 1] [c [dict get $op zout_re] [dict get $op zout_im]]]
    set g_out [lindex $y_out 0]
    set c_out [expr {[lindex $y_out 1] / $w}]

    # the cell's own lag at the tones, from its short-circuit transconductance, whose sign the
    # folding leaves inverted or not
    set phase [expr {atan2([dict get $op ota_gm_im], [dict get $op ota_gm_re])}]
    if {$phase > acos(-1.0) / 2.0} { set phase [expr {$phase - acos(-1.0)}] }
    if {$phase < -acos(-1.0) / 2.0} { set phase [expr {$phase + acos(-1.0)}] }
    set delay [expr {-$phase / $w}]

    # and the share of the pair's gm that reaches its output through the folding node, the
    # measured cell driven at half a volt per side
    set fold [expr {hypot([dict get $op ota_gm_re], [dict get $op ota_gm_im]) / 0.5 / [dict get $op gm_main]}]

    set base [dict create \
        r1 [expr {[dict get $lin r1 n] * $unit_ohm}] r2 [expr {[dict get $lin r2 n] * $unit_ohm}] \
        r [expr {[dict get $lin r_aux n] * $unit_ohm}] rs [expr {1.0 / $g_out}] \
        top $top bottom $bottom rc 0 c [dict get $ladders c] \
        cm [dict get $op cgg_main] ca [dict get $op cgg_aux] cx $c_out \
        rl [expr {1.0 / (1.0 / $load_ohm + $g_out)}] cl [expr {$load_farad + $c_out}] \
        gm_m [list [expr {[dict get $op gm_main] * $fold}] $delay] \
        gm_a [list [expr {[dict get $op gm_aux] * $fold}] $delay] \
        k3_m [pair_k3 $charts $corner $op main] k3_a [pair_k3 $charts $corner $op aux]]
    return [dict merge $ladders [dict create base $base unit_ohm $unit_ohm op $op \
        odd_m [pair_odd $charts $corner $op main] odd_a [pair_odd $charts $corner $op aux]]]
}

# Both ladders as the sizes file builds them, with the kit's resistor lines and switch fingers: Rc
# at every code, the capacitor, and each balance branch's conductance with the fixed branch. A
# fault copy's divider changes, its ladders do not.
proc lucidgmc::model::built_ladders {root spec sizes kit} {
    variable vdd
    variable vcm
    set lin [dict get $sizes lin_ota]
    set trims [lindex [lucidgmc::read_settings model [file join $root design lin_ota.sizes.tcl] trims] 0]
    set figures [lucidgmc::ladders::kit_figures [dict get $spec trims] $kit $vdd $vcm]

    set bits [dict get $trims rc_bits]
    set finger [dict get $figures rc_switch_ohm]
    set rc_values [lucidgmc::ladders::rc_values [lucidgmc::ladders::ohm_at [dict get $figures rc] [dict get $lin rc_segment l]] \
        $finger $bits]
    set cap [dict get $lin rc_cap]
    set farad [expr {[dict get $cap n] * [dict get $figures farad_per_um2] * [dict get $cap w] * [dict get $cap l]}]

    set bal_bits [dict get $trims bal_bits]
    set piece [lucidgmc::ladders::ohm_at [dict get $figures balance] [dict get $lin bal_unit l]]
    set bal_finger [dict get $figures balance_switch_ohm]
    set branches {}
    for {set bit 0} {$bit < $bal_bits} {incr bit} {
        lappend branches [expr {1.0 / ((1 << ($bal_bits - 1 - $bit)) * $piece + $bal_finger / (1 << $bit))}]
    }
    set fixed_side [dict get $trims bal_fixed]
    set fixed 0.0
    if {$fixed_side ne "none"} {
        set fixed [expr {1.0 / ([dict get $lin bal_fixed n] * $piece)}]
    }
    return [dict create rc_values $rc_values branches $branches fixed_side $fixed_side fixed $fixed \
        bal_codes [expr {1 << $bal_bits}] c $farad rc_line [dict get $figures rc] \
        rc_length [dict get $lin rc_segment l] rc_finger $finger rc_bits $bits]
}


# The network at codes BAL and RC: each balance branch from the aux gate to the input where its bit
# is set, else to VCM, beside the divider's own top and bottom
proc lucidgmc::model::at_codes {design bal rc} {
    set rc_values [dict get $design rc_values]
    set codes [dict get $design bal_codes]
    if {![string is integer -strict $bal] || $bal < 0 || $bal >= $codes} {
        error "model: balance code $bal lies outside 0 to [expr {$codes - 1}]"
    }
    if {![string is integer -strict $rc] || $rc < 0 || $rc >= [llength $rc_values]} {
        error "model: Rc code $rc lies outside 0 to [expr {[llength $rc_values] - 1}]"
    }
    set base [dict get $design base]
    set g_top [expr {1.0 / [dict get $base top]}]
    set g_bottom [expr {1.0 / [dict get $base bottom]}]
    set bit 0
    foreach g [dict get $design branches] {
        if {$bal & (1 << $bit)} {
            set g_top [expr {$g_top + $g}]
        } else {
            set g_bottom [expr {$g_bottom + $g}]
        }
        incr bit
    }
    switch -- [dict get $design fixed_side] {
        input { set g_top [expr {$g_top + [dict get $design fixed]}] }
        vcm { set g_bottom [expr {$g_bottom + [dict get $design fixed]}] }
    }
    return [dict merge $base [dict create rc [lindex $rc_values $rc] top [expr {1.0 / $g_top}] \
        bottom [expr {1.0 / $g_bottom}]]]
}

# k2 at code BAL
proc lucidgmc::model::k2_at {design bal} {
    set net [at_codes $design $bal 0]
    return [expr {[dict get $net bottom] / ([dict get $net top] + [dict get $net bottom])}]
}

# IM3 at every pair of codes, as a dict of {bal rc} to dBc
proc lucidgmc::model::surface {design amp {bals {}} {rcs {}}} {
    variable frequency
    if {$bals eq {}} {
        for {set code 0} {$code < [dict get $design bal_codes]} {incr code} { lappend bals $code }
    }
    if {$rcs eq {}} {
        for {set code 0} {$code < [llength [dict get $design rc_values]]} {incr code} { lappend rcs $code }
    }
    set found [dict create]
    foreach bal $bals {
        foreach rc $rcs {
            set net [at_codes $design $bal $rc]
            if {[dict exists $design odd_m]} {
                set im3 [dict get [steady $net 1e6 10 11 $amp [dict get $design odd_a] [dict get $design odd_m]] im3_dbc]
            } else {
                set im3 [dict get [two_tone $net $frequency [expr {$frequency * 1.1}] $amp] im3_dbc]
            }
            dict set found [list $bal $rc] $im3
        }
    }
    return $found
}

# The deepest pair of a surface; on a tie the earlier in the surface's order
proc lucidgmc::model::deepest {found} {
    set best {}
    dict for {pair value} $found {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $pair $value]
        }
    }
    if {$best eq {}} {
        error "model: an empty surface has no deepest pair"
    }
    return $best
}

# The model at CORNER beside the recorded codes: the best Rc code at the recorded balance code,
# the deepest pair over both codes, and the IM3 at the recorded pair
proc lucidgmc::model::corner {root corner charts {amp 0.05}} {
    set design [design $root $corner $charts]
    lassign [dict get $design recorded] bal rc
    set found [surface $design $amp]
    set line [dict create]
    dict for {pair value} $found {
        if {[lindex $pair 0] == $bal} { dict set line $pair $value }
    }
    return [dict create corner $corner recorded [list $bal $rc] recorded_im3 [dict get $found [list $bal $rc]] \
        best_rc [deepest $line] best_pair [deepest $found] design $design \
        reference_im3 [reference_im3 [dict get $design base k3_m] $amp]]
}

# ref_ota's IM3: one cell behind its 1/3 divider, so each gate sees a sixth of the tone per side
proc lucidgmc::model::reference_im3 {k3 amp} {
    return [expr {20.0 * log10(0.75 * abs($k3) * ($amp / 6.0) ** 2)}]
}

proc lucidgmc::model::corner_text {result} {
    lassign [dict get $result best_rc] rc_pair rc_im3
    lassign [dict get $result best_pair] pair pair_im3
    return [format "%-4s recorded %2d, %2d: %7.2f dBc; best Rc at balance %2d: %2d, %7.2f dBc; deepest pair %2d, %2d: %7.2f dBc; ref_ota %7.2f dBc" \
        [dict get $result corner] {*}[dict get $result recorded] [dict get $result recorded_im3] \
        [lindex $rc_pair 0] [lindex $rc_pair 1] $rc_im3 {*}$pair $pair_im3 [dict get $result reference_im3]]
}
