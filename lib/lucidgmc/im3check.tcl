# Two-tone check of the charts: the IM3 a table row predicts against ngspice at the same bias

namespace eval lucidgmc::im3check {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable check_keys {device corner l vds vsb offset amp circuit}
    variable circuits {single pair}
    # a product further than this off the tones' axis has no sign to compare
    variable angle_limit_deg 30
    variable transresistance 1000
}

proc lucidgmc::im3check::read_checks {path} {
    variable check_keys
    variable circuits
    lassign [lucidgmc::read_settings im3check $path {kit checks}] kit checks
    if {[catch {llength $checks}] || [llength $checks] == 0} {
        error "im3check: $path: 'checks' holds no check"
    }
    foreach check $checks {
        if {[catch {dict size $check}]} {
            error "im3check: $path: '$check' is not a dict"
        }
        foreach key $check_keys {
            if {![dict exists $check $key]} {
                error "im3check: $path: '$check' has no $key"
            }
        }
        foreach key {l vds vsb offset amp} {
            if {![string is double -strict [dict get $check $key]]} {
                error "im3check: $path: $key of '$check' is not a number"
            }
        }
        if {[dict get $check circuit] ni $circuits} {
            error "im3check: $path: circuit of '$check' is not one of $circuits"
        }
        lucidgmc::charts::polarity [dict get $check device]
    }
    lucidgmc::charts::library $kit
    return [dict create kit $kit checks $checks]
}

# The table row OFFSET volts from the curve's gm3 zero crossing, rounded to the table's step.
proc lucidgmc::im3check::bias {curve offset} {
    set crossing [dict get $curve gm3_zero_vgs]
    if {$crossing eq "none"} {
        error "im3check: the curve at l [dict get $curve l] has no gm3 zero crossing"
    }
    set vgs [dict get $curve columns vgs]
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set target [expr {$crossing + $offset}]
    set first [lindex $vgs 0]
    set chosen [format %.9g [expr {$first + round(($target - $first) / $step) * $step}]]
    if {($offset < 0 && $chosen >= $crossing) || ($offset > 0 && $chosen <= $crossing)} {
        error "im3check: offset $offset leaves vgs $chosen on the wrong side of $crossing"
    }
    return [lucidgmc::charts::row $curve $chosen]
}

# Signed IM3 ratio, product over tone, for two tones of AMP each. A single device sees AMP at its
# gate; a pair sees AMP across its gates, with an ideal tail.
proc lucidgmc::im3check::predict {circuit row amp} {
    set g1 [dict get $row gm_id]
    set g2 [dict get $row gm2_id]
    set g3 [dict get $row gm3_id]
    switch -- $circuit {
        single { return [expr {$g3 / $g1 * $amp * $amp / 8.0}] }
        pair {
            return [expr {$amp * $amp / 32.0 * ($g3 / $g1 - 3.0 * ($g2 / $g1) ** 2)}]
        }
        default { error "im3check: unknown circuit '$circuit'" }
    }
}

proc lucidgmc::im3check::decibels {ratio} {
    if {$ratio == 0} {
        error "im3check: a zero IM3 ratio has no level in dB"
    }
    return [expr {20.0 * log10(abs($ratio))}]
}

proc lucidgmc::im3check::deck {check row kit} {
    variable root
    variable transresistance
    set device [dict get $check device]
    set sign [lucidgmc::charts::polarity $device]
    set lib [lucidgmc::charts::library $kit]
    set vgs [dict get $row vgs]
    set vds [dict get $check vds]
    set vsb [dict get $check vsb]
    set amp [dict get $check amp]
    set size "W=[dict get $check w] L=[dict get $check l] nf=1"
    set model sky130_fd_pr__$device

    set lines [list "* lucid-gmc im3 check: $device [dict get $check circuit] at vgs $vgs"]
    lappend lines ".lib \"$lib\" [dict get $check corner]" ".temp [dict get $check temp]"
    switch -- [dict get $check circuit] {
        single {
            lappend lines "Vd d 0 [expr {$sign * $vds}]" "Vs s 0 0" "Vb b 0 [expr {-$sign * $vsb}]"
            lappend lines "Vbias g0 0 [expr {$sign * $vgs}]"
            lappend lines "Vtone1 t1 g0 sin(0 $amp 10Meg)" "Vtone2 g t1 sin(0 $amp 11Meg)"
            lappend lines "Vmeter d dm 0" "X1 dm g s b $model $size"
            lappend lines "Hout outp 0 Vmeter $transresistance" "Vref outn 0 0"
        }
        pair {
            # The drains and bulks follow the common source, so each side keeps the table's VDS
            # and VSB; the tail carries twice the table's current.
            set half [expr {$amp / 2.0}]
            set tail [expr {2.0 * [dict get $row id_w] * [dict get $check w] * 1e-6}]
            lappend lines "Vcm gc 0 [expr {$sign * $vgs}]"
            lappend lines "Vtone1p tp gc sin(0 $half 10Meg)" "Vtone2p gp tp sin(0 $half 11Meg)"
            lappend lines "Vtone1n tn gc sin(0 [expr {-$half}] 10Meg)" \
                "Vtone2n gn tn sin(0 [expr {-$half}] 11Meg)"
            lappend lines [expr {$sign > 0 ? "Itail s 0 $tail" : "Itail 0 s $tail"}]
            lappend lines "Vdrain x 0 [expr {$sign * $vds}]" "Edp dp x s 0 1" "Edn dn x s 0 1"
            lappend lines "Vbulk y 0 [expr {-$sign * $vsb}]" "Eb b y s 0 1"
            lappend lines "Vmeterp dp dpm 0" "Vmetern dn dnm 0"
            lappend lines "XP dpm gp s b $model $size" "XN dnm gn s b $model $size"
            lappend lines "Houtp outp 0 Vmeterp $transresistance" \
                "Houtn outn 0 Vmetern $transresistance"
        }
    }
    lappend lines ".control"
    lappend lines "tran 0.9765625n 1.4990234375u 0.5u 0.244140625n"
    lappend lines "source $root/benches/twotone.ctl"
    lappend lines {echo im3_dbc = $twotone_im3_dbc}
    lappend lines {echo im3_sign = $twotone_im3_sign}
    lappend lines {echo im3_angle_deg = $twotone_im3_angle_deg}
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The figures of a finished run: each printed once, as a number.
proc lucidgmc::im3check::collect {folder} {
    set path [file join $folder run.log]
    if {[catch {lucidgmc::runs::log $folder} log]} {
        error "im3check: $log"
    }
    if {[regexp -line {^twotone error:.*$} $log line]} {
        error "im3check: $line"
    }
    set result [dict create]
    foreach name {im3_dbc im3_sign im3_angle_deg} {
        set values [regexp -all -line -inline "^$name = (\\S+)\\s*$" $log]
        if {[llength $values] != 2} {
            error "im3check: $name printed [expr {[llength $values] / 2}] times in $path"
        }
        set value [lindex $values 1]
        if {![lucidgmc::runs::finite $value]} {
            error "im3check: $name is not a number in $path: '$value'"
        }
        dict set result $name $value
    }
    if {[dict get $result im3_sign] ni {1 -1}} {
        error "im3check: im3_sign is [dict get $result im3_sign], not 1 or -1"
    }
    return $result
}

# Pass where both signs agree and the levels lie within LIMIT dB. A simulated product more than
# the angle limit off the tones' axis has no sign, so it never passes.
proc lucidgmc::im3check::verdict {predicted simulated limit} {
    variable angle_limit_deg
    set predicted_db [decibels $predicted]
    set predicted_sign [expr {$predicted > 0 ? 1 : -1}]
    set difference [expr {[dict get $simulated im3_dbc] - $predicted_db}]
    set problems {}
    if {[dict get $simulated im3_angle_deg] > $angle_limit_deg} {
        lappend problems [format "the product lies %.1f deg off the tones' axis" \
            [dict get $simulated im3_angle_deg]]
    } elseif {[dict get $simulated im3_sign] != $predicted_sign} {
        lappend problems "the simulated sign is [dict get $simulated im3_sign], the predicted $predicted_sign"
    }
    if {abs($difference) > $limit} {
        lappend problems [format "%.2f dB apart, over %g dB" $difference $limit]
    }
    return [dict create predicted_dbc $predicted_db predicted_sign $predicted_sign \
        difference_db $difference pass [expr {$problems eq {}}] problems $problems]
}

# Run every check of CHECKS_PATH against the tables in CHARTS, WORKERS at a time. Each result
# holds the check, its bias row, the prediction, the simulation and the verdict.
proc lucidgmc::im3check::run {charts checks_path {workers 0} {limit 1.0}} {
    set read [read_checks $checks_path]
    set kit [dict get $read kit]
    set checks [dict get $read checks]
    if {$workers < 1} {
        set workers [lucidgmc::runs::cores]
    }
    set jobs {}
    set prepared {}
    foreach check $checks {
        set curves [lucidgmc::charts::load $charts [dict get $check device] [dict get $check corner]]
        set curve [lucidgmc::charts::find_curve $curves [expr {[dict get $check l] * 1e-6}] \
            [dict get $check vds] [dict get $check vsb]]
        dict set check w [expr {[dict get $curve w] * 1e6}]
        dict set check temp [dict get $curve temp]
        set row [bias $curve [dict get $check offset]]
        set predicted [predict [dict get $check circuit] $row [dict get $check amp]]
        set name "[dict get $check device]:[dict get $check circuit]:[dict get $row vgs]"
        lappend jobs [dict create name $name deck [deck $check $row $kit] \
            collect [namespace current]::collect]
        lappend prepared [dict create check $check row $row predicted $predicted \
            crossing [dict get $curve gm3_zero_vgs]]
    }
    set simulated [lucidgmc::runs::batches im3check $jobs [file join build runs im3check] $workers]
    set results {}
    foreach item $prepared result $simulated {
        lappend results [dict merge $item [dict create simulated $result \
            verdict [verdict [dict get $item predicted] $result $limit]]]
    }
    return $results
}

proc lucidgmc::im3check::report {results} {
    set lines [list [format "%-14s %-6s %-6s %8s %6s %6s %10s %10s %7s  %s" device circuit corner \
        crossing vgs amp_mv predicted simulated diff_db verdict]]
    foreach result $results {
        set check [dict get $result check]
        set verdict [dict get $result verdict]
        set simulated [dict get $result simulated]
        lappend lines [format "%-14s %-6s %-6s %8.3f %6.2f %6.1f %7.2f %-2s %7.2f %-2s %7.2f  %s" \
            [dict get $check device] [dict get $check circuit] [dict get $check corner] \
            [dict get $result crossing] [dict get $result row vgs] \
            [expr {1000.0 * [dict get $check amp]}] \
            [dict get $verdict predicted_dbc] [sign_mark [dict get $verdict predicted_sign]] \
            [dict get $simulated im3_dbc] [sign_mark [dict get $simulated im3_sign]] \
            [dict get $verdict difference_db] \
            [expr {[dict get $verdict pass] ? "pass" : "FAIL: [join [dict get $verdict problems] {; }]"}]]
    }
    return [join $lines \n]
}

proc lucidgmc::im3check::sign_mark {sign} {
    return [expr {$sign > 0 ? "+" : "-"}]
}
