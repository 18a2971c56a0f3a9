# Sizing stage: the core, bias and reference from the charts

namespace eval lucidgmc::size {
    variable top_keys {design kit limits charts vcm load two_tone swing fold headroom_min budgets bias
        trade gmc_bias gmc_ota ref_ota}
    variable budget_keys {gmc_ota_ma bias_ma total_ma low_r_rise}
    variable boltzmann 1.380649e-23
    variable noise_hz 1e7

    # the reference of each mirror and the roles sized from the charts at a chosen gm/ID
    variable mirrors {
        gmc_bias.out_p gmc_bias.core_p
        gmc_ota.tail gmc_bias.diode_n
        gmc_ota.sink gmc_bias.diode_n
        gmc_ota.cm_tail gmc_bias.diode_n
        gmc_ota.src_p gmc_bias.core_p
        gmc_ota.src_c gmc_ota.cm_load
    }
    variable charted {
        gmc_bias.core_n gmc_bias.core_p gmc_bias.diode_n
        gmc_ota.in gmc_ota.casc_p gmc_ota.casc_n gmc_ota.cm_in gmc_ota.cm_load
    }
    variable fixed {gmc_bias.start_pu gmc_bias.start_dn gmc_bias.start_in gmc_ota.cm_sense
        ref_ota.divider}
    # transistors whose drain noise reaches the fold nodes
    variable noisy {gmc_ota.in gmc_ota.src_p gmc_ota.src_c gmc_ota.sink}
    # OTA currents copied beside each bias sample, with the bias line on their gates
    variable monte_carlo_roles {gmc_ota.tail vbn gmc_ota.sink vbn gmc_ota.src_p vbp gmc_ota.cm_tail vbn}
    variable monte_carlo_samples 30
}

# spec

proc lucidgmc::size::read_spec {path} {
    variable top_keys
    variable budget_keys
    variable mirrors
    variable charted
    variable fixed
    set spec [lucidgmc::read_dict size $path spec $top_keys [list budgets $budget_keys bias {ib_ua k spread}]]
    set ratios [dict get $spec bias k]
    if {[llength $ratios] < 1} {
        error "size: $path: bias k names no ratio"
    }
    foreach k $ratios {
        if {![string is integer -strict $k] || $k < 2} {
            error "size: $path: the beta multiplier's K must be a whole number of 2 or more, not '$k'"
        }
    }
    if {![lucidgmc::spread::positive [dict get $spec bias spread]]} {
        error "size: $path: bias spread is not a positive number"
    }
    variable fold_roles
    fold_spec $path $spec
    foreach {role reference} $mirrors {
        need $path $spec $role [expr {$role in $fold_roles ? {device l w vds vsb} : {device l w ratio vds vsb}}]
    }
    foreach role $charted {
        need $path $spec $role {device l w gm_id vds vsb}
    }
    foreach role $fixed {
        lassign [split $role .] cell group
        if {![dict exists $spec $cell $group]} {
            error "size: $path: no $role"
        }
    }
    need $path $spec gmc_bias.core_nk {device l w}
    need $path $spec gmc_bias.res {device w l}
    need $path $spec gmc_bias.casc_pd {device l nf vds source_vds}
    need $path $spec gmc_bias.casc_nd {device l nf vds sink_vds}
    return $spec
}

proc lucidgmc::size::need {path spec role keys} {
    lassign [split $role .] cell group
    if {![dict exists $spec $cell $group]} {
        error "size: $path: no $role"
    }
    foreach key $keys {
        if {![dict exists $spec $cell $group $key]} {
            error "size: $path: $role has no $key"
        }
        set value [dict get $spec $cell $group $key]
        if {$key ne "device" && ![string is double -strict $value]} {
            error "size: $path: $role $key is not a number: '$value'"
        }
    }
}

proc lucidgmc::size::role {spec name} {
    lassign [split $name .] cell group
    return [dict get $spec $cell $group]
}

# The least of each margin over the corners, with the corner that sets it.
proc lucidgmc::size::worst {headrooms} {
    set worst [dict create]
    foreach headroom $headrooms {
        dict for {name margin} [dict get $headroom margins] {
            if {![dict exists $worst $name] || $margin < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $margin [dict get $headroom corner]]
            }
        }
    }
    return $worst
}

# budgets

proc lucidgmc::size::currents_ma {design} {
    set currents [dict get $design currents]
    set core [expr {2.0 * ([dict get $currents gmc_ota.in] + [dict get $currents gmc_ota.sink])
        + [dict get $currents gmc_ota.cm_tail]}]
    set bias [expr {5.0 * [dict get $design ib]}]
    return [dict create gmc_ota [expr {1e3 * $core}] bias [expr {1e3 * $bias}] \
        total [expr {1e3 * ($core + $bias)}]]
}

# Each budget as {value limit pass}: a value at its limit passes.
proc lucidgmc::size::budget_checks {spec currents limit_ma} {
    set budgets [dict get $spec budgets]
    set checks [dict create]
    foreach {name key value} [list \
            gmc_ota gmc_ota_ma [dict get $currents gmc_ota] \
            bias bias_ma [dict get $currents bias] \
            total total_ma [dict get $currents total]] {
        set limit [dict get $budgets $key]
        dict set checks $name [list $value $limit [expr {$value <= $limit}]]
    }
    set rise [expr {[dict get $currents total] * [dict get $budgets low_r_rise]}]
    dict set checks low_r [list $rise $limit_ma [expr {$rise <= $limit_ma}]]
    return $checks
}

# everything

# A first pass from the charts alone. Then ngspice at the charts' gate voltages gives each role's
# current against the charts' for its own fingers, and the next pass scales each mirror's current
# by its ratio to the reference's and sets the cascode bias diodes with it. A factor depends on
# the width it was taken at, so the passes go on until the sizes hold. A finger on the 0.05 um grid
# can flip between two widths whose factors each point to the other, so a pass that returns to
# earlier sizes also ends the passes, with those sizes.
proc lucidgmc::size::settle {spec_path spec charts units k} {
    set design [design $spec $charts $units $k]
    set factors [dict create]
    set seen [list [sizes_text $spec_path $spec $charts $design]]
    for {set pass 2} {$pass <= 5} {incr pass} {
        set points [dict get [operating_points $spec $charts $design tt] points]
        set check [device_noise [noise_items $spec $design $points] [dict get $spec kit]]
        dict for {name point} $points {
            set factor [expr {[dict get $check $name id] / [dict get $point id]}]
            if {[dict exists $design sizes $name factor]} {
                set factor [expr {$factor * [dict get $design sizes $name factor]}]
            }
            dict set factors $name $factor
        }
        set design [design $spec $charts $units $k $factors]
        set text [sizes_text $spec_path $spec $charts $design]
        if {$text in $seen} {
            return [dict create design $design factors $factors]
        }
        lappend seen $text
    }
    error "size: $spec_path: the sizes still moved after five passes"
}

# Size the core, bias and reference of SPEC_PATH from the charts. Returns a dict of the figures.
proc lucidgmc::size::core {spec_path} {
    variable noisy
    variable monte_carlo_samples
    set spec [read_spec $spec_path]
    set charts [dict get $spec charts]
    set limits [lucidgmc::limits::read [dict get $spec limits]]
    set corners [lucidgmc::limits::corners $limits]
    set vdd [dict get [lindex [dict values $corners] 0] vdd]
    dict for {name corner} $corners {
        if {[dict get $corner vdd] != $vdd || [dict get $corner temp] != 27} {
            error "size: [dict get $spec limits]: corner $name is not at $vdd V and 27 C, where the charts are"
        }
    }
    dict set spec vdd $vdd
    lucidgmc::charts::library [dict get $spec kit]

    # resistor units at tt
    set units [list [list [dict get $spec gmc_bias res w] [dict get $spec gmc_bias res l]] \
        [list [dict get $spec gmc_ota cm_sense w] [dict get $spec gmc_ota cm_sense l]] \
        [list [dict get $spec ref_ota divider w] [dict get $spec ref_ota divider l]]]
    set unit_ohm [unit_resistances [lsort -unique $units] [dict get $spec kit]]

    set kit [dict get $spec kit]
    set unit_sigma [resistor_spread [lindex $units 0] $kit]
    set processes {}
    dict for {name corner} $corners {
        lappend processes [dict get $corner process]
    }
    set limit_ma [lucidgmc::limits::bound $limits ref_idd max]

    # The fold trade: every pair of the spec's tail and sink ratios at the finger factors of the
    # first, and the one that fits every budget with the largest input
    set fold_entry [dict get $spec fold]
    set start [with_ratios $spec [lindex [dict get $fold_entry tail] 0] [lindex [dict get $fold_entry sink] 0]]
    set first [settle $spec_path $start $charts $unit_ohm [tcl::mathfunc::max {*}[dict get $spec bias k]]]
    set fold_trade [fold_trade $spec $charts $unit_ohm [dict get $first design k] [dict get $first factors] $processes]
    set choice [choose_fold $spec $fold_trade $limit_ma]
    if {$choice eq {}} {
        error "size: $spec_path: no core of the fold trade meets the budgets and the headroom floor\n[join [fold_trade_text $spec $fold_trade {} $limit_ma] \n]"
    }
    set spec [with_ratios $spec [dict get $choice tail] [dict get $choice sink]]

    # The beta multiplier's K: the least of the spec's ratios at which every bias current's
    # predicted spread meets the spec's, each tried on a pass from the charts alone
    set k_trade {}
    foreach candidate [dict get $spec bias k] {
        set trial [design $spec $charts $unit_ohm $candidate]
        lappend k_trade [dict create k $candidate drop [expr {[dict get $trial ib] * [dict get $trial resistance]}] \
            spread [bias_spread $spec $charts $trial $kit [string_sigma $unit_sigma $trial]]]
    }
    set k [choose_ratio $k_trade [dict get $spec bias spread]]
    if {$k eq {}} {
        error "size: $spec_path: no K of [dict get $spec bias k] holds every bias current's spread to\
            [format %.1f [expr {100.0 * [dict get $spec bias spread]}]] %"
    }

    set settled [settle $spec_path $spec $charts $unit_ohm $k]
    set design [dict get $settled design]
    set factors [dict get $settled factors]
    dict set spec gmc_ota src_p ratio [dict get $design ratios src_p]
    set tt [operating_points $spec $charts $design tt]
    set points [dict get $tt points]

    # headroom at every corner
    set headrooms {}
    dict for {name corner} $corners {
        lappend headrooms [headroom $spec $charts $design [dict get $corner process]]
    }
    set worst [worst $headrooms]

    # budgets against the plan and the specification's supply row
    set currents [currents_ma $design]
    set budgets [budget_checks $spec $currents $limit_ma]

    # fold ratios at the block's largest input, and the largest input they allow
    set fold_setups [fold_setup $spec $charts $design $processes]
    set fold_rows [fold_rows $fold_setups [dict get $fold_entry weights] [dict get $fold_entry max_input]]
    set fold_reach [largest_input $fold_setups [dict get $fold_entry weights] [dict get $fold_entry most]]

    # noise
    set items [noise_items $spec $design $points]
    set pair [role $spec gmc_ota.in]
    set trade_rows [trade $spec $charts $design $points]
    set index 0
    foreach row $trade_rows {
        incr index
        set width [expr {[dict get $row width_um] * 1e-6}]
        set nf [fingers $width [dict get $pair w]]
        lappend items [dict create name trade_$index device [dict get $pair device] l [dict get $pair l] \
            w [expr {[dict get $row width_um] / $nf}] nf $nf vgs [dict get $row vgs] \
            vds [dict get $pair vds] vsb [dict get $pair vsb]]
    }
    set noise [device_noise $items [dict get $spec kit]]
    set fold [dict create]
    foreach name $noisy {
        dict set fold $name [dict get $noise $name]
    }
    set gm [dict get $points gmc_ota.in gm]
    set sense_ohm [expr {[dict get $spec gmc_ota cm_sense n] * [dict get $unit_ohm \
        [list [dict get $spec gmc_ota cm_sense w] [dict get $spec gmc_ota cm_sense l]]]}]
    set divider_ohm [dict get $unit_ohm [list [dict get $spec ref_ota divider w] [dict get $spec ref_ota divider l]]]
    set ota [ota_noise $fold $gm $sense_ohm]
    set reference [reference_noise $ota $gm $divider_ohm [dict get $spec load r]]
    set share [dict create]
    dict for {name value} [dict get $ota parts] {
        if {$name ne "sense"} {
            dict set share $name [expr {$value / [dict get $ota transistors]}]
        }
    }
    set index 0
    foreach row $trade_rows {
        incr index
        set candidate $fold
        dict set candidate gmc_ota.in [dict get $noise trade_$index]
        set candidate_gm [dict get $noise trade_$index gm]
        set candidate_ota [ota_noise $candidate $candidate_gm $sense_ohm]
        set candidate_noise [reference_noise $candidate_ota $candidate_gm $divider_ohm [dict get $spec load r]]
        lset trade_rows [expr {$index - 1}] [dict merge $row [dict create noise_nv [dict get $candidate_noise total]]]
    }

    # distortion
    set pair_row [lucidgmc::charts::point $charts [dict get $pair device] tt [dict get $pair l] \
        [dict get $pair vds] [dict get $pair vsb] id_w \
        [expr {[dict get $points gmc_ota.in id] / [dict get $design sizes gmc_ota.in width]}]]
    set im3 [reference_im3 $pair_row [dict get $spec two_tone amp] [dict get $spec two_tone divider]]

    # CMFB loop transconductance per side: half of the error pair's gm through the load mirror
    set g_cmfb [expr {[dict get $points gmc_ota.cm_in gm] / 2.0 * [dict get $points gmc_ota.src_c gm]
        / [dict get $points gmc_ota.cm_load gm]}]

    # bias spread, predicted and over mismatch samples
    set spread [bias_spread $spec $charts $design $kit [string_sigma $unit_sigma $design]]
    set monte_carlo [bias_monte_carlo $spec_path $spec $charts $design $monte_carlo_samples]

    set result [dict create spec_path $spec_path spec $spec design $design factors $factors \
        k_trade $k_trade spread $spread monte_carlo $monte_carlo unit_sigma $unit_sigma \
        points $points headrooms $headrooms worst $worst currents $currents budgets $budgets \
        noise $noise ota $ota reference_noise $reference share $share im3_dbc $im3 \
        trade $trade_rows unit_ohm $unit_ohm g_cmfb $g_cmfb fold_trade $fold_trade fold_choice $choice \
        fold_setups $fold_setups fold_rows $fold_rows fold_reach $fold_reach]
    dict set result text [report $result]
    return $result
}

# Budgets and headroom that the sized core breaks, as a list of reasons.
proc lucidgmc::size::shortfalls {result} {
    set reasons {}
    dict for {name check} [dict get $result budgets] {
        lassign $check value limit pass
        if {!$pass} { lappend reasons [format "%s current %.3f mA over its %.3f mA" $name $value $limit] }
    }
    if {[dict exists $result spread]} {
        lassign [worst_spread [dict get $result spread]] value name
        set limit [dict get $result spec bias spread]
        if {$value > $limit} {
            lappend reasons [format "%s spread %.2f %% over its %.2f %%" $name [expr {100.0 * $value}] [expr {100.0 * $limit}]]
        }
    }
    set floor [dict get $result spec headroom_min]
    dict for {name item} [dict get $result worst] {
        lassign $item margin corner
        if {$margin < $floor} { lappend reasons [format "%s margin %.3f V at %s under %.3f V" $name $margin $corner $floor] }
    }
    return $reasons
}

proc lucidgmc::size::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ref_ota: the sized core into OUT_PATH, refused where a budget or margin fails.
proc lucidgmc::size::reference {spec_path out_path} {
    set result [core $spec_path]
    set reasons [shortfalls $result]
    if {$reasons ne {}} {
        error "size: $spec_path: [join $reasons {; }]\n[dict get $result text]"
    }
    write_file $out_path [sizes_text $spec_path [dict get $result spec] [dict get $result spec charts] \
        [dict get $result design]]
    return $result
}

# The sizing of SPEC_PATH into OUT_PATH, for either design.
proc lucidgmc::size::run {spec_path out_path} {
    set design [lindex [lucidgmc::read_settings size $spec_path spec] 0]
    if {[catch {dict get $design design} name]} {
        error "size: $spec_path: no design"
    }
    switch -- $name {
        ref_ota { return [reference $spec_path $out_path] }
        lin_ota { return [lucidgmc::network::linearized $spec_path $out_path] }
        default { error "size: $spec_path: unknown design '$name'" }
    }
}
