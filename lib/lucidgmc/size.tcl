# Sizing stage: the core, bias and reference from the charts

namespace eval lucidgmc::size {
    variable top_keys {design kit limits charts vcm load two_tone swing headroom_min budgets bias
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
    foreach {role reference} $mirrors {
        need $path $spec $role {device l w ratio vds vsb}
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

# resistors

# Resistance of each res_high_po unit {w l} at tt, from one ngspice run.
proc lucidgmc::size::unit_resistances {units kit} {
    set values [measure_units resistors $units $kit tt]
    set result [dict create]
    foreach unit $units value $values {
        dict set result $unit $value
    }
    return $result
}

# The resistance of every unit {w l} of UNITS, each on its own meter, in one ngspice run of the
# kit's library SECTION; MORE are lines for the deck's head.
proc lucidgmc::size::measure_units {name units kit section {more {}}} {
    set lib [lucidgmc::charts::library $kit]
    set lines [list "* lucid-gmc size: res_high_po units" ".lib \"$lib\" $section" {*}$more ".temp 27" "V1 a 0 0.1"]
    set index 0
    foreach unit $units {
        incr index
        lassign $unit width length
        set model [lucidgmc::netlist::resistor_model $width]
        lappend lines "Vm$index a r$index 0" "X$index r$index 0 0 $model L=$length"
    }
    lappend lines ".control" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let ohm_$i = 0.1 / i(vm$i)" "print ohm_$i"
    }
    lappend lines ".endc" ".end"
    set job [dict create name $name deck "[join $lines \n]\n" \
        collect [list [namespace current]::read_printed [llength $units] ohm]]
    return [lindex [lucidgmc::runs::batches size [list $job] [file join build runs size] 1] 0]
}

# The COUNT values printed as PREFIX_1 ... PREFIX_COUNT, each once.
proc lucidgmc::size::read_printed {count prefix folder} {
    set log [lucidgmc::runs::log $folder]
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        set found [regexp -all -line -inline "^${prefix}_$i = (\\S+)\\s*$" $log]
        if {[llength $found] != 2 || ![lucidgmc::runs::finite [lindex $found 1]]} {
            error "size: ${prefix}_$i is missing or garbled in [file join $folder run.log]"
        }
        lappend values [lindex $found 1]
    }
    return $values
}

# bias

# The beta multiplier's current at CORNER: VGS of the diode at ib equals VGS of the K-times device
# at ib over its source resistor, ib R above VSS. OFFSETS may raise the diode's threshold (vt, in
# V), scale its current against the K-times device's (ratio, the PMOS mirror's error) and scale
# the resistor (resistor), for the mismatch sensitivities.
proc lucidgmc::size::beta_current {spec charts corner sizes resistance {offsets {}}} {
    set offsets [dict merge {vt 0.0 ratio 1.0 resistor 1.0} $offsets]
    set resistance [expr {$resistance * [dict get $offsets resistor]}]
    set diode [role $spec gmc_bias.core_n]
    set scaled [role $spec gmc_bias.core_nk]
    set width1 [expr {[effective $sizes gmc_bias.core_n] / [dict get $offsets ratio]}]
    set width2 [effective $sizes gmc_bias.core_nk]
    # between a tenth of a microamp and the densest charted row of the diode, or the current that
    # takes the source resistor past the charts' VSB
    set densest 1e30
    foreach curve [lucidgmc::charts::cached $charts [dict get $diode device] $corner] {
        if {[lucidgmc::charts::same [dict get $curve l] [expr {[dict get $diode l] * 1e-6}]]} {
            set densest [expr {min($densest, [lindex [dict get $curve columns id_w] end])}]
        }
    }
    set low 1e-7
    set high [expr {min(0.9 * $densest * $width1, 0.29 / $resistance)}]
    set vt [dict get $offsets vt]
    if {[beta_error $charts $corner $diode $scaled $width1 $width2 $resistance $high $vt] > 0} {
        error "size: the beta multiplier has no solution below [format %.3g $high] A at $corner"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[beta_error $charts $corner $diode $scaled $width1 $width2 $resistance $middle $vt] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc lucidgmc::size::beta_error {charts corner diode scaled width1 width2 resistance current {vt 0.0}} {
    set drop [expr {$current * $resistance}]
    set vgs1 [dict get [lucidgmc::charts::point $charts [dict get $diode device] $corner \
        [dict get $diode l] [dict get $diode vds] 0 id_w [expr {$current / $width1}]] vgs]
    set vgs2 [dict get [lucidgmc::charts::point $charts [dict get $scaled device] $corner \
        [dict get $scaled l] [dict get $scaled vds] $drop id_w [expr {$current / $width2}]] vgs]
    return [expr {$vgs1 + $vt - $vgs2 - $drop}]
}

# fingers

# Fingers of finger width W (um) for a total width (m), at least one.
proc lucidgmc::size::fingers {total finger} {
    return [expr {max(1, round($total * 1e6 / $finger))}]
}

# A finger width (um) for a total width (m) on NF fingers, on a 0.05 um grid, which the layout's
# device placement needs, and not below the kit's 0.42 um.
proc lucidgmc::size::finger_width {total nf} {
    set width [expr {round($total * 1e6 / $nf * 20.0) / 20.0}]
    if {$width < 0.42} {
        error "size: a finger of [format %.3f $width] um is below the kit's 0.42 um"
    }
    return $width
}

# The width that the charts see for a role: its drawn width, times the finger factor for a role
# whose width was set with one.
proc lucidgmc::size::effective {sizes name} {
    set size [dict get $sizes $name]
    if {[dict exists $size factor]} {
        return [expr {[dict get $size width] * [dict get $size factor]}]
    }
    return [dict get $size width]
}

proc lucidgmc::size::factor_of {factors name} {
    return [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
}

# The width of role NAME at the gm/ID its spec chooses, carrying CURRENT, into SIZES_VARIABLE.
proc lucidgmc::size::size_at_gm_id {spec charts factors sizes_variable name current} {
    upvar 1 $sizes_variable sizes
    set entry [role $spec $name]
    set row [lucidgmc::charts::point $charts [dict get $entry device] tt [dict get $entry l] \
        [dict get $entry vds] [dict get $entry vsb] gm_id [dict get $entry gm_id]]
    set nf [fingers [expr {$current / [dict get $row id_w]}] [dict get $entry w]]
    dict set sizes $name [dict create w [dict get $entry w] nf $nf \
        width [expr {$nf * [dict get $entry w] * 1e-6}]]
}

# Role NAME as RATIO times the width of REFERENCE, in whole fingers, into SIZES_VARIABLE.
proc lucidgmc::size::mirror_width {spec factors sizes_variable name reference} {
    upvar 1 $sizes_variable sizes
    set entry [role $spec $name]
    set source_entry [role $spec $reference]
    if {[dict get $entry device] ne [dict get $source_entry device]
            || abs([dict get $entry l] - [dict get $source_entry l]) > 1e-9} {
        error "size: $name mirrors $reference, so it needs the same device and length"
    }
    set width [expr {[dict get $entry ratio] * [dict get $sizes $reference width]}]
    set nf [fingers $width [dict get $entry w]]
    set built [expr {$nf * [dict get $entry w] * 1e-6}]
    if {abs($built / $width - 1.0) > 0.01} {
        error [format "size: %s is %g times %s, %.3f um, which %g um fingers miss by %.1f %%" \
            $name [dict get $entry ratio] $reference [expr {$width * 1e6}] [dict get $entry w] \
            [expr {100.0 * ($built / $width - 1.0)}]]
    }
    dict set sizes $name [dict create w [dict get $entry w] nf $nf width $built]
}

# The operating point of a sized role carrying CURRENT at CORNER.
proc lucidgmc::size::bias_point {spec charts sizes name current {corner tt}} {
    set entry [role $spec $name]
    set vsb [expr {[dict exists $entry vsb] ? [dict get $entry vsb] : 0}]
    return [lucidgmc::charts::point $charts [dict get $entry device] $corner [dict get $entry l] \
        [dict get $entry vds] $vsb id_w [expr {$current / [effective $sizes $name]}]]
}

# sizing

# Every role's size and current at tt. FACTORS holds, per role, ngspice's current over the
# charts' at the same gate voltage from an earlier pass, or nothing on the first.
proc lucidgmc::size::design {spec charts units k {factors {}}} {
    variable mirrors
    set sizes [dict create]

    # bias core at the target current, then the resistor that gives it
    set target [expr {[dict get $spec bias ib_ua] * 1e-6}]
    size_at_gm_id $spec $charts $factors sizes gmc_bias.core_n $target
    set diode [role $spec gmc_bias.core_n]
    set scaled [role $spec gmc_bias.core_nk]
    set nf [expr {$k * [dict get $sizes gmc_bias.core_n nf]}]
    dict set sizes gmc_bias.core_nk [dict create w [dict get $scaled w] nf $nf \
        width [expr {$nf * [dict get $scaled w] * 1e-6}]]
    set drop 0.0
    for {set step 0} {$step < 20} {incr step} {
        set vgs1 [dict get [lucidgmc::charts::point $charts [dict get $diode device] tt \
            [dict get $diode l] [dict get $diode vds] 0 id_w \
            [expr {$target / [effective $sizes gmc_bias.core_n]}]] vgs]
        set vgs2 [dict get [lucidgmc::charts::point $charts [dict get $scaled device] tt \
            [dict get $scaled l] [dict get $scaled vds] $drop id_w \
            [expr {$target / [effective $sizes gmc_bias.core_nk]}]] vgs]
        set drop [expr {$vgs1 - $vgs2}]
    }
    set res [role $spec gmc_bias.res]
    set unit_ohm [dict get $units [list [dict get $res w] [dict get $res l]]]
    set count [expr {max(1, round($drop / $target / $unit_ohm))}]
    set resistance [expr {$count * $unit_ohm}]
    dict set sizes gmc_bias.res [dict create n $count ohm $resistance ideal_ohm [expr {$drop / $target}]]
    set ib [beta_current $spec $charts tt $sizes $resistance]

    # the bias cell's mirror references, at ib
    foreach name {gmc_bias.core_p gmc_bias.diode_n} {
        size_at_gm_id $spec $charts $factors sizes $name $ib
    }

    # Mirrors keep their reference's length and finger ratio. Each one's current is read from its
    # chart at the reference's VGS and its own VDS, so a mirror that sits at a lower VDS than its
    # diode carries less than its ratio. Fingers other than the charts' 5 um shift both devices'
    # currents, so the current is also scaled by the ratio of their FACTORS.
    set currents [dict create]
    foreach {name reference} $mirrors {
        if {$name eq "gmc_ota.src_c"} continue
        mirror_width $spec $factors sizes $name $reference
        set gate [dict get [bias_point $spec $charts $sizes $reference $ib] vgs]
        set entry [role $spec $name]
        set scale [expr {[factor_of $factors $name] / [factor_of $factors $reference]}]
        dict set currents $name [expr {$scale * [effective $sizes $name] * [dict get \
            [lucidgmc::charts::point $charts [dict get $entry device] tt [dict get $entry l] \
                [dict get $entry vds] [dict get $entry vsb] vgs $gate] id_w]}]
    }

    # currents of the topology
    set tail [dict get $currents gmc_ota.tail]
    set sink [dict get $currents gmc_ota.sink]
    set source [dict get $currents gmc_ota.src_p]
    set cm_tail [dict get $currents gmc_ota.cm_tail]
    set currents [dict merge $currents [dict create \
        gmc_bias.core_n $ib gmc_bias.core_nk $ib gmc_bias.core_p $ib gmc_bias.diode_n $ib \
        gmc_bias.casc_pd $ib gmc_bias.casc_nd $ib \
        gmc_ota.in [expr {$tail / 2.0}] gmc_ota.casc_n $sink gmc_ota.casc_p $sink \
        gmc_ota.src_c [expr {$tail / 2.0 + $sink - $source}] \
        gmc_ota.cm_in [expr {$cm_tail / 2.0}] gmc_ota.cm_load [expr {$cm_tail / 2.0}]]]
    if {[dict get $currents gmc_ota.src_c] <= 0} {
        error "size: the PMOS sources carry more than the pair and the sinks, so the CMFB part has no current"
    }

    # the OTA's roles at their chosen gm/ID, and the CMFB part as a mirror of its load
    foreach name {gmc_ota.in gmc_ota.casc_p gmc_ota.casc_n gmc_ota.cm_in gmc_ota.cm_load} {
        size_at_gm_id $spec $charts $factors sizes $name [dict get $currents $name]
    }
    mirror_width $spec $factors sizes gmc_ota.src_c gmc_ota.cm_load

    # Cascode bias diodes, each at the VGS that leaves its branch the VDS asked for, with its width
    # scaled by its factor. The cascodes' VSB is the VDS below them.
    set sink_vds [dict get [role $spec gmc_bias.casc_nd] sink_vds]
    set source_vds [dict get [role $spec gmc_bias.casc_pd] source_vds]
    set cascode_n [role $spec gmc_ota.casc_n]
    set cascode_p [role $spec gmc_ota.casc_p]
    set vgs_n [dict get [lucidgmc::charts::point $charts [dict get $cascode_n device] tt \
        [dict get $cascode_n l] [dict get $cascode_n vds] $sink_vds id_w \
        [expr {$sink / [effective $sizes gmc_ota.casc_n]}]] vgs]
    set vgs_p [dict get [lucidgmc::charts::point $charts [dict get $cascode_p device] tt \
        [dict get $cascode_p l] [dict get $cascode_p vds] $source_vds id_w \
        [expr {$sink / [effective $sizes gmc_ota.casc_p]}]] vgs]
    foreach {name gate} [list gmc_bias.casc_nd [expr {$vgs_n + $sink_vds}] \
            gmc_bias.casc_pd [expr {$vgs_p + $source_vds}]] {
        set entry [role $spec $name]
        set row [lucidgmc::charts::point $charts [dict get $entry device] tt [dict get $entry l] \
            [dict get $entry vds] 0 vgs $gate]
        set factor [factor_of $factors $name]
        set w [finger_width [expr {$ib / [dict get $row id_w] / $factor}] [dict get $entry nf]]
        dict set sizes $name [dict create w $w nf [dict get $entry nf] \
            width [expr {$w * [dict get $entry nf] * 1e-6}] factor $factor vgs_target $gate]
    }

    return [dict create sizes $sizes currents $currents ib $ib ib_target $target \
        resistance $resistance k $k]
}

# operating points

# Saturation voltage at inversion coefficient IC, from the EKV model at 27 C.
proc lucidgmc::size::vdsat {ic} {
    set ut [lucidgmc::charts::thermal_voltage 27]
    return [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}]
}

# The operating point of every transistor role at CORNER, with the currents scaled by the bias
# current that the beta multiplier gives there.
proc lucidgmc::size::operating_points {spec charts design corner} {
    set sizes [dict get $design sizes]
    set ib [beta_current $spec $charts $corner $sizes [dict get $design resistance]]
    set scale [expr {$ib / [dict get $design ib]}]
    set points [dict create]
    dict for {name current} [dict get $design currents] {
        set entry [role $spec $name]
        set current [expr {$current * $scale}]
        set vsb [expr {[dict exists $entry vsb] ? [dict get $entry vsb] : 0}]
        set row [lucidgmc::charts::point $charts [dict get $entry device] $corner [dict get $entry l] \
            [dict get $entry vds] $vsb id_w [expr {$current / [effective $sizes $name]}]]
        set ic [dict get $row ic]
        dict set row id $current
        dict set row gm [expr {[dict get $row gm_id] * $current}]
        dict set row vdsat [vdsat $ic]
        dict set points $name $row
    }
    return [dict create ib $ib points $points]
}

# Headroom of the folded cascode at one corner, each margin in V.
proc lucidgmc::size::headroom {spec charts design corner} {
    set result [operating_points $spec $charts $design $corner]
    set points [dict get $result points]
    set sizes [dict get $design sizes]
    set vdd [dict get $spec vdd]
    set vcm [dict get $spec vcm]
    set swing [dict get $spec swing]
    set ib [dict get $result ib]

    # cascode gate voltages from the bias diodes, then the VDS they leave the sinks and sources
    set diode_n [role $spec gmc_bias.casc_nd]
    set diode_p [role $spec gmc_bias.casc_pd]
    set vbnc [dict get [lucidgmc::charts::point $charts [dict get $diode_n device] $corner \
        [dict get $diode_n l] [dict get $diode_n vds] 0 id_w \
        [expr {$ib / [effective $sizes gmc_bias.casc_nd]}]] vgs]
    set vsg_bias [dict get [lucidgmc::charts::point $charts [dict get $diode_p device] $corner \
        [dict get $diode_p l] [dict get $diode_p vds] 0 id_w \
        [expr {$ib / [effective $sizes gmc_bias.casc_pd]}]] vgs]
    set cascode_n [role $spec gmc_ota.casc_n]
    set cascode_p [role $spec gmc_ota.casc_p]
    set sink_current [dict get $points gmc_ota.casc_n id]
    set sink_vds [dict get [role $spec gmc_bias.casc_nd] sink_vds]
    set source_vds [dict get [role $spec gmc_bias.casc_pd] source_vds]
    for {set step 0} {$step < 10} {incr step} {
        set sink_vds [expr {$vbnc - [dict get [lucidgmc::charts::point $charts \
            [dict get $cascode_n device] $corner [dict get $cascode_n l] [dict get $cascode_n vds] \
            [clamp $sink_vds 0 0.4] id_w [expr {$sink_current / [effective $sizes gmc_ota.casc_n]}]] vgs]}]
        set source_vds [expr {$vsg_bias - [dict get [lucidgmc::charts::point $charts \
            [dict get $cascode_p device] $corner [dict get $cascode_p l] [dict get $cascode_p vds] \
            [clamp $source_vds 0 0.4] id_w [expr {$sink_current / [effective $sizes gmc_ota.casc_p]}]] vgs]}]
    }

    set vdsat [dict create]
    foreach name {gmc_ota.sink gmc_ota.casc_n gmc_ota.casc_p gmc_ota.src_p gmc_ota.tail} {
        dict set vdsat $name [dict get $points $name vdsat]
    }
    set stack [expr {[dict get $vdsat gmc_ota.sink] + [dict get $vdsat gmc_ota.casc_n]
        + [dict get $vdsat gmc_ota.casc_p] + [dict get $vdsat gmc_ota.src_p]}]
    set margins [dict create \
        stack [expr {$vdd - $stack - 2.0 * $swing}] \
        tail [expr {$vcm - [dict get $points gmc_ota.in vgs] - [dict get $vdsat gmc_ota.tail]}] \
        sink [expr {$sink_vds - [dict get $vdsat gmc_ota.sink]}] \
        source [expr {$source_vds - [dict get $vdsat gmc_ota.src_p]}] \
        output_low [expr {$vcm - $swing - $sink_vds - [dict get $vdsat gmc_ota.casc_n]}] \
        output_high [expr {$vdd - $source_vds - [dict get $vdsat gmc_ota.casc_p] - $vcm - $swing}]]
    return [dict create corner $corner ib $ib stack $stack sink_vds $sink_vds \
        source_vds $source_vds margins $margins points $points]
}

proc lucidgmc::size::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# spread

# Relative one-sigma mismatch of one res_high_po unit {w l}, from COPIES units in one ngspice run
# of the kit's mismatch models at tt with a fixed seed. Each copy draws its own sample.
proc lucidgmc::size::resistor_spread {unit kit {copies 100}} {
    return [relative_sigma [measure_units resistor_spread [lrepeat $copies $unit] $kit tt_mm {".option seed=1"}]]
}

# Sample standard deviation over the mean
proc lucidgmc::size::relative_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "size: a spread needs two values or more, not $count"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [expr {sqrt($squares / ($count - 1)) / abs($mean)}]
}

# One-sigma threshold offset (V) of a sized role
proc lucidgmc::size::role_sigma {spec sizes kit name} {
    set entry [role $spec $name]
    return [lucidgmc::spread::sigma_vt $kit [dict get $entry device] \
        [expr {[dict get $sizes $name width] * 1e6}] [dict get $entry l]]
}

# Predicted one-sigma spread of the bias currents at tt, by the threshold offset of every device
# on each current's path and the bias resistor's own error. The beta multiplier's current moves
# with its two NMOS devices, the ratio of its PMOS mirror and its resistor, by sensitivities taken
# from the charts. MB4's offset reaches a copy twice, through the core and through the copy's own
# ratio, so the terms add per device and not per stage. SIGMA_R is the resistor's relative sigma.
proc lucidgmc::size::bias_spread {spec charts design kit sigma_r} {
    set sizes [dict get $design sizes]
    set resistance [dict get $design resistance]
    set ib [beta_current $spec $charts tt $sizes $resistance]
    set sensitivity [dict create]
    foreach {name offsets step} {vt {vt 1e-3} 1e-3 ratio {ratio 1.01} 0.01 resistor {resistor 1.01} 0.01} {
        set moved [beta_current $spec $charts tt $sizes $resistance $offsets]
        dict set sensitivity $name [expr {($moved / $ib - 1.0) / $step}]
    }

    # each device's sigma and gm/ID at its own current
    set currents [dict merge [dict create gmc_bias.out_p $ib] [dict get $design currents]]
    set sigma [dict create]
    set gm_id [dict create]
    foreach name {gmc_bias.core_n gmc_bias.core_nk gmc_bias.core_p gmc_bias.out_p gmc_bias.diode_n
            gmc_ota.tail gmc_ota.sink gmc_ota.src_p gmc_ota.cm_tail} {
        dict set sigma $name [role_sigma $spec $sizes $kit $name]
        dict set gm_id $name [dict get [bias_point $spec $charts $sizes $name [dict get $currents $name]] gm_id]
    }

    # Coefficients of ln(current) per unit of each source: a threshold offset (V) that lowers its
    # device's current, or the resistor's relative error. MB3 feeds the diode MB1 and MB4 is the
    # diode of every PMOS copy.
    set g_p [dict get $gm_id gmc_bias.core_p]
    set core [dict create \
        MB1 [dict get $sensitivity vt] MB2 [expr {-[dict get $sensitivity vt]}] \
        MB3 [expr {-$g_p * [dict get $sensitivity ratio]}] MB4 [expr {$g_p * [dict get $sensitivity ratio]}] \
        RB [dict get $sensitivity resistor]]
    set paths [dict create core $core]
    set g_5 [dict get $gm_id gmc_bias.out_p]
    set vbn [dict merge $core [dict create MB4 [expr {[dict get $core MB4] + $g_5}] MB5 [expr {-$g_5}]]]
    dict set paths vbn $vbn
    foreach {name reference} {gmc_ota.src_p core gmc_ota.tail vbn gmc_ota.sink vbn gmc_ota.cm_tail vbn} {
        set g [dict get $gm_id $name]
        set path [dict get $paths $reference]
        set diode [expr {$reference eq "core" ? "MB4" : "MB6"}]
        dict set path $diode [expr {([dict exists $path $diode] ? [dict get $path $diode] : 0.0) + $g}]
        dict set path own [expr {-$g}]
        dict set paths $name $path
    }

    # each source's part of each current, and their quadrature sum
    set devices [dict create MB1 gmc_bias.core_n MB2 gmc_bias.core_nk MB3 gmc_bias.core_p \
        MB4 gmc_bias.core_p MB5 gmc_bias.out_p MB6 gmc_bias.diode_n]
    set parts [dict create]
    set totals [dict create]
    dict for {name path} $paths {
        set list {}
        dict for {source coefficient} $path {
            if {$source eq "RB"} {
                set size $sigma_r
            } elseif {$source eq "own"} {
                set size [dict get $sigma $name]
            } else {
                set size [dict get $sigma [dict get $devices $source]]
            }
            dict set parts $name $source [expr {abs($coefficient) * $size}]
            lappend list [expr {$coefficient * $size}]
        }
        dict set totals $name [lucidgmc::spread::total $list]
    }
    set currents [dict create]
    foreach name {gmc_ota.tail gmc_ota.sink gmc_ota.src_p gmc_ota.cm_tail} {
        dict set currents $name [dict get $totals $name]
    }
    return [dict create sensitivity $sensitivity gm_id $gm_id sigma $sigma parts $parts \
        core [dict get $totals core] vbn [dict get $totals vbn] currents $currents sigma_r $sigma_r]
}

# The largest spread of BIAS_SPREAD's currents, as {value name}
proc lucidgmc::size::worst_spread {spread} {
    set worst {}
    dict for {name value} [dict get $spread currents] {
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $name]
        }
    }
    return $worst
}

# The least K of TRADE (a list of dicts with k and spread) whose largest spread is at or under
# LIMIT, or "" when none is
proc lucidgmc::size::choose_ratio {trade limit} {
    set chosen {}
    foreach row $trade {
        set k [dict get $row k]
        if {[lindex [worst_spread [dict get $row spread]] 0] <= $limit && ($chosen eq {} || $k < $chosen)} {
            set chosen $k
        }
    }
    return $chosen
}

# The bias resistor's relative sigma, its units' in series
proc lucidgmc::size::string_sigma {unit_sigma design} {
    return [expr {$unit_sigma / sqrt([dict get $design sizes gmc_bias.res n])}]
}

# The bias currents over SAMPLES copies of gmc_bias, as the netlist stage writes it, each copy
# driving a tail, a sink, a PMOS source and a CMFB tail of its own at the VDS its spec names. One
# ngspice run of the kit's mismatch models at tt with a fixed seed, where every copy draws its own
# sample. Returns each current's mean (A) and relative sigma.
proc lucidgmc::size::bias_monte_carlo {spec_path spec charts design samples} {
    variable monte_carlo_roles
    set folder [file join build runs size monte_carlo]
    file mkdir $folder
    set path [file join $folder sizes.tcl]
    write_file $path [sizes_text $spec_path $spec $charts $design]
    set sizes [lucidgmc::sizes::read $path]

    set vdd [dict get $spec vdd]
    set lines [list "* lucid-gmc size: bias currents over mismatch samples" \
        ".lib \"[lucidgmc::charts::library [dict get $spec kit]]\" tt_mm" ".option seed=1" ".temp 27" \
        [lucidgmc::netlist::gmc_bias $sizes] "Vdd VDD 0 $vdd" "Vss VSS 0 0"]
    for {set i 1} {$i <= $samples} {incr i} {
        lappend lines "Xb$i VDD VSS vbn$i vbp$i vbpc$i vbnc$i gmc_bias"
        foreach {name gate} $monte_carlo_roles {
            lassign [split $name .] cell group
            set entry [lucidgmc::sizes::get $sizes $cell $group]
            set vds [dict get [role $spec $name] vds]
            if {[string match p* [dict get $entry device]]} {
                lappend lines "V${group}_$i d${group}_$i 0 [expr {$vdd - $vds}]" \
                    [lucidgmc::netlist::mos_of $entry $name ${group}_$i d${group}_$i $gate$i VDD]
            } else {
                lappend lines "V${group}_$i d${group}_$i 0 $vds" \
                    [lucidgmc::netlist::mos_of $entry $name ${group}_$i d${group}_$i $gate$i VSS]
            }
        }
    }
    lappend lines ".control" "op"
    foreach {name gate} $monte_carlo_roles {
        set group [lindex [split $name .] 1]
        for {set i 1} {$i <= $samples} {incr i} {
            lappend lines "let ${group}_$i = abs(i(v${group}_$i))" "print ${group}_$i"
        }
    }
    lappend lines ".endc" ".end"
    set job [dict create name monte_carlo deck "[join $lines \n]\n" \
        collect [list [namespace current]::read_monte_carlo $samples]]
    return [lindex [lucidgmc::runs::batches size [list $job] [file join build runs size] 1] 0]
}

proc lucidgmc::size::read_monte_carlo {samples folder} {
    variable monte_carlo_roles
    set result [dict create]
    foreach {name gate} $monte_carlo_roles {
        set values [read_printed $samples [lindex [split $name .] 1] $folder]
        set sum 0.0
        foreach value $values { set sum [expr {$sum + $value}] }
        dict set result $name [dict create mean [expr {$sum / $samples}] sigma [relative_sigma $values]]
    }
    return $result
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

# noise

# Drain noise at 10 MHz of each item {name device l w nf vgs vds vsb}, from one ngspice run with
# every device on bias sources of its own, and the drain current and gm that run finds.
proc lucidgmc::size::device_noise {items kit} {
    variable noise_hz
    set lib [lucidgmc::charts::library $kit]
    set lines [list "* lucid-gmc size: drain noise at the sized bias" ".lib \"$lib\" tt" ".temp 27"]
    set index 0
    set previous 0
    foreach item $items {
        incr index
        dict with item {
            set sign [lucidgmc::charts::polarity $device]
            lappend lines "Vg$index g$index 0 [expr {$sign * $vgs}][expr {$index == 1 ? " ac 1" : ""}]"
            lappend lines "Vd$index d$index 0 [expr {$sign * $vds}]" "Vb$index b$index 0 [expr {-$sign * $vsb}]"
            lappend lines "Vm$index d$index dm$index 0"
            lappend lines "X$index dm$index g$index 0 b$index sky130_fd_pr__$device\
                W=[expr {$w * $nf}] L=$l nf=$nf"
            lappend lines "H$index o$index $previous Vm$index 1"
        }
        set previous o$index
    }
    lappend lines ".control" "op"
    set index 0
    foreach item $items {
        incr index
        set model m.x$index.msky130_fd_pr__[dict get $item device]
        lappend lines "let id_$index = abs(i(vm$index))" "print id_$index"
        lappend lines "let gm_$index = @$model\[gm\]" "print gm_$index"
    }
    lappend lines "noise v($previous) vg1 lin 1 $noise_hz $noise_hz 1" "setplot noise1"
    set index 0
    foreach item $items {
        incr index
        set model m.x$index.msky130_fd_pr__[dict get $item device]
        lappend lines "let total_$index = onoise.$model" "print total_$index"
        lappend lines "let flicker_$index = onoise.$model.1overf" "print flicker_$index"
    }
    lappend lines ".endc" ".end"
    set count [llength $items]
    set job [dict create name noise deck "[join $lines \n]\n" \
        collect [list [namespace current]::read_noise $count]]
    set values [lindex [lucidgmc::runs::batches size [list $job] [file join build runs size] 1] 0]
    set result [dict create]
    foreach item $items value $values {
        dict set result [dict get $item name] $value
    }
    return $result
}

proc lucidgmc::size::read_noise {count folder} {
    set values {}
    foreach prefix {id gm total flicker} {
        dict set values $prefix [read_printed $count $prefix $folder]
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set total [lindex [dict get $values total] $i]
        set flicker [lindex [dict get $values flicker] $i]
        lappend result [dict create id [lindex [dict get $values id] $i] \
            gm [lindex [dict get $values gm] $i] \
            total [expr {$total * $total}] flicker [expr {$flicker * $flicker}]]
    }
    return $result
}

# A noise item for every transistor role at its operating point.
proc lucidgmc::size::noise_items {spec design points} {
    set items {}
    dict for {name point} $points {
        set entry [role $spec $name]
        set size [dict get $design sizes $name]
        set vsb [expr {[dict exists $entry vsb] ? [dict get $entry vsb] : 0}]
        lappend items [dict create name $name device [dict get $entry device] l [dict get $entry l] \
            w [dict get $size w] nf [dict get $size nf] vgs [dict get $point vgs] \
            vds [dict get $entry vds] vsb $vsb]
    }
    return $items
}

# Input-referred noise of the bare OTA at 10 MHz (V^2/Hz, differential), by source: each fold-node
# device on each side, and the output common-mode sense resistors.
proc lucidgmc::size::ota_noise {noise gm sense_ohm} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * 300.15}]
    set parts [dict create]
    set flicker 0.0
    set transistors 0.0
    dict for {name density} $noise {
        set value [expr {2.0 * [dict get $density total] / ($gm * $gm)}]
        dict set parts $name $value
        set transistors [expr {$transistors + $value}]
        set flicker [expr {$flicker + 2.0 * [dict get $density flicker] / ($gm * $gm)}]
    }
    dict set parts sense [expr {2.0 * $four_kt / $sense_ohm / ($gm * $gm)}]
    return [dict create parts $parts transistors $transistors flicker $flicker]
}

# Input-referred noise of ref_ota (nV/rtHz) by group: the OTA's transistors and sense resistors
# behind the divider, the divider itself, and the testbench's load across the outputs.
proc lucidgmc::size::reference_noise {ota gm divider_ohm load_ohm} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * 300.15}]
    set gain 3.0
    set thevenin [expr {2.0 * $divider_ohm / 3.0}]
    set transistors [expr {$gain * $gain * [dict get $ota transistors]}]
    set sense [expr {$gain * $gain * [dict get $ota parts sense]}]
    set divider [expr {$gain * $gain * 2.0 * $four_kt * $thevenin}]
    set load [expr {$gain * $gain * 4.0 * $four_kt / $load_ohm / ($gm * $gm)}]
    set total [expr {$transistors + $sense + $divider + $load}]
    set nv {}
    foreach {name value} [list transistors $transistors sense $sense divider $divider load $load \
            total $total flicker [expr {$gain * $gain * [dict get $ota flicker]}]] {
        dict set nv $name [expr {1e9 * sqrt($value)}]
    }
    return $nv
}

# distortion

# Predicted IM3 of ref_ota (dBc) from the pair's row: the pair sees each tone divided by three.
proc lucidgmc::size::reference_im3 {row amp divider} {
    set ratio [lucidgmc::im3check::predict pair $row [expr {$amp / $divider}]]
    return [lucidgmc::im3check::decibels $ratio]
}

# the input pair's trade

# The pair at each gm/ID of the trade, at the pair's current: size, VDSsat, the tail's margin, and
# the reference's predicted noise and IM3.
proc lucidgmc::size::trade {spec charts design points} {
    set entry [role $spec gmc_ota.in]
    set current [dict get $design currents gmc_ota.in]
    set rows {}
    foreach gm_id [dict get $spec trade gm_id] {
        set row [lucidgmc::charts::point $charts [dict get $entry device] tt [dict get $entry l] \
            [dict get $entry vds] [dict get $entry vsb] gm_id $gm_id]
        set width [expr {$current / [dict get $row id_w]}]
        set vdsat [vdsat [dict get $row ic]]
        set tail_margin [expr {[dict get $spec vcm] - [dict get $row vgs]
            - [dict get $points gmc_ota.tail vdsat]}]
        lappend rows [dict create gm_id $gm_id ic [dict get $row ic] vgs [dict get $row vgs] \
            width_um [expr {$width * 1e6}] vdsat $vdsat tail_margin $tail_margin \
            im3_dbc [reference_im3 $row [dict get $spec two_tone amp] [dict get $spec two_tone divider]] \
            row $row]
    }
    return $rows
}

# writing

proc lucidgmc::size::entry_text {entry} {
    set fields {}
    foreach key {device w l nf n dummies} {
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

# everything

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

    # The beta multiplier's K: the least of the spec's ratios at which every bias current's
    # predicted spread meets the spec's, each tried on a pass from the charts alone
    set kit [dict get $spec kit]
    set unit_sigma [resistor_spread [lindex $units 0] $kit]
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

    # A first pass from the charts alone. Then ngspice at the charts' gate voltages gives each
    # role's current against the charts' for its own fingers, and the next pass scales each
    # mirror's current by its ratio to the reference's and sets the cascode bias diodes with it.
    # A factor depends on the width it was taken at, so the passes go on until the sizes hold.
    set design [design $spec $charts $unit_ohm $k]
    set factors [dict create]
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
        set next [design $spec $charts $unit_ohm $k $factors]
        set settled [expr {[sizes_text $spec_path $spec $charts $next] eq [sizes_text $spec_path $spec $charts $design]}]
        set design $next
        if {$settled} break
    }
    if {!$settled} {
        error "size: $spec_path: the sizes still moved after five passes"
    }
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
    set budgets [budget_checks $spec $currents [lucidgmc::limits::bound $limits ref_idd max]]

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
        trade $trade_rows unit_ohm $unit_ohm g_cmfb $g_cmfb]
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
