# Sizing stage: the predicted spread of the bias currents and its mismatch check

namespace eval lucidgmc::size {}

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
