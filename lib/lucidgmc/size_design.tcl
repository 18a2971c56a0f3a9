# Sizing stage: resistor units, the bias, each role's width and current, operating points and headroom

namespace eval lucidgmc::size {
    # where the stage's own ngspice runs go; the model moves it to a folder of its own
    variable run_folder [file join build runs size]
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
    return [lindex [lucidgmc::runs::batches size [list $job] $lucidgmc::size::run_folder 1] 0]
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
    # The PMOS sources take the fold current, and the CMFB part keeps its own small devices. Their
    # ratio is rounded up, so the CMFB part needs at most its error amplifier's balanced current,
    # because in ngspice the sources at their VDS carry about 4 % less than the charts and the CMFB
    # part makes that up.
    foreach {name reference} $mirrors {
        if {$name eq "gmc_ota.src_c"} continue
        if {$name eq "gmc_ota.src_p"} {
            dict set spec gmc_ota src_p ratio 1
            set unit [mirror_current $spec $charts $factors sizes $name $reference $ib]
            set balanced [expr {[dict get $spec gmc_ota src_c ratio] * [dict get $currents gmc_ota.cm_tail] / 2.0}]
            set need [expr {[dict get $currents gmc_ota.tail] / 2.0 + [dict get $currents gmc_ota.sink] - $balanced}]
            dict set spec gmc_ota src_p ratio [expr {max(1, int(ceil($need / $unit - 1e-9)))}]
        }
        dict set currents $name [mirror_current $spec $charts $factors sizes $name $reference $ib]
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
        resistance $resistance k $k ratios [dict create tail [dict get $spec gmc_ota tail ratio] \
            sink [dict get $spec gmc_ota sink ratio] src_p [dict get $spec gmc_ota src_p ratio]]]
}

# Role NAME sized as a mirror of REFERENCE into SIZES_VARIABLE, and its current: read from its
# chart at the reference's VGS and its own VDS, scaled by the ratio of their finger FACTORS.
proc lucidgmc::size::mirror_current {spec charts factors sizes_variable name reference ib} {
    upvar 1 $sizes_variable sizes
    mirror_width $spec $factors sizes $name $reference
    set gate [dict get [bias_point $spec $charts $sizes $reference $ib] vgs]
    set entry [role $spec $name]
    set scale [expr {[factor_of $factors $name] / [factor_of $factors $reference]}]
    return [expr {$scale * [effective $sizes $name] * [dict get \
        [lucidgmc::charts::point $charts [dict get $entry device] tt [dict get $entry l] \
            [dict get $entry vds] [dict get $entry vsb] vgs $gate] id_w]}]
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
