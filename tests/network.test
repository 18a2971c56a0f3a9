package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes netlist runs charts im3check limits spread size size_design size_spread size_noise size_report size_fold network ladders} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]
cd $root

set boltzmann 1.380649e-23
set four_kt [expr {4.0 * $boltzmann * 300.15}]
set gm 2.5e-3
set net [dict create r1 1650.0 r2 2480.0 r 830.0 rs 9770.0 top 3000.0 bottom 2000.0]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return [format "%.6g is not within %g of %.6g" $value $tolerance $expected]
}

# ideal relation

test network-ideal-1 {u = 1 and k1 = 2/3 give k2 = 1/3, the dissertation's point} -body {
    near [dict get [lucidgmc::network::ideal [expr {2.0 / 3.0}] 1.0] k2] [expr {1.0 / 3.0}] 1e-12
} -result ok

test network-ideal-2 {the loaded network with light loading comes to the ideal relation} -body {
    # R2 and the summing network load the aux output a thousand times less than R
    set light [dict create r1 1e6 r2 2e6 r 1e3 rs 1e12 top 2e6 bottom 1e6]
    set gm_light [expr {3.0 / 1e3}]
    set figures [lucidgmc::network::analyse $light $gm_light]
    list [near [dict get $figures k1] [expr {2.0 / 3.0}] 1e-3] [near [dict get $figures u] 1.0 2e-3] \
        [near [dict get $figures k2_cancel] [expr {1.0 / 3.0}] 1e-3]
} -result {ok ok ok}

test network-ideal-3 {alpha is k1 - u k2} -body {
    set figures [lucidgmc::network::analyse $net $gm]
    set k2 [expr {2000.0 / 5000.0}]
    near [dict get $figures alpha] [expr {[dict get $figures k1] - [dict get $figures u] * $k2}] 1e-12
} -result ok

# divider pick, with the target just above and just below a ratio

test network-divider-1 {the nearest unit ratio, from either side} -body {
    list [lrange [lucidgmc::network::divider 0.3760 24] 0 1] \
        [lrange [lucidgmc::network::divider 0.3740 24] 0 1]
} -result {{5 3} {5 3}}

test network-divider-2 {a finer target takes more units} -body {
    lrange [lucidgmc::network::divider 0.4375 24] 0 1
} -result {9 7}

test network-divider-3 {the error is relative to k2} -body {
    lassign [lucidgmc::network::divider 0.38 24] top bottom error
    near $error [expr {abs(double($bottom) / ($top + $bottom) / 0.38 - 1.0)}] 1e-12
} -result {ok}

# budgets, each at its limit and just past

set budgets {transistors_nv 27 resistors_nv 24 rc_reserve_nv 8 total_nv 36.5 cmfb_peak_db -6 k2_error 0.005}
set room [expr {sqrt(24.0 ** 2 - 8.0 ** 2)}]

proc candidate_with {args} {
    set candidate [dict create noise {transistors 20 resistors 20 total 30} cmfb_db -10 k2_error 0.001]
    foreach {key value} $args { dict set candidate {*}$key $value }
    return $candidate
}

test network-budget-1 {transistor noise at 27 passes and 27.01 fails} -body {
    list [lucidgmc::network::meets [candidate_with {noise transistors} 27.0] $budgets] \
        [lucidgmc::network::meets [candidate_with {noise transistors} 27.01] $budgets]
} -result {1 0}

test network-budget-2 {resistor noise is held to the budget less the Rc network's share} -body {
    list [lucidgmc::network::meets [candidate_with {noise resistors} $room] $budgets] \
        [lucidgmc::network::meets [candidate_with {noise resistors} [expr {$room + 0.01}]] $budgets]
} -result {1 0}

test network-budget-3 {total noise at 36.5 passes and 36.51 fails} -body {
    list [lucidgmc::network::meets [candidate_with {noise total} 36.5] $budgets] \
        [lucidgmc::network::meets [candidate_with {noise total} 36.51] $budgets]
} -result {1 0}

test network-budget-4 {the aux CMFB peak at -6 dB passes and -5.99 dB fails} -body {
    list [lucidgmc::network::meets [candidate_with cmfb_db -6.0] $budgets] \
        [lucidgmc::network::meets [candidate_with cmfb_db -5.99] $budgets]
} -result {1 0}

test network-budget-5 {a k2 error of 0.5 % passes and 0.51 % fails} -body {
    list [lucidgmc::network::meets [candidate_with k2_error 0.005] $budgets] \
        [lucidgmc::network::meets [candidate_with k2_error 0.0051] $budgets]
} -result {1 0}

# choice: least alpha, then within the spread the highest input resistance

proc option {alpha rin meets {counts {1 1 1 1 1}}} {
    dict create figures [dict create alpha $alpha] rin $rin meets $meets counts $counts
}

test network-choose-1 {the least alpha wins, in either order} -body {
    set a [option 0.40 3000 1]
    set b [option 0.30 3000 1]
    list [dict get [lucidgmc::network::choose [list $a $b] 0.0] figures alpha] \
        [dict get [lucidgmc::network::choose [list $b $a] 0.0] figures alpha]
} -result {0.30 0.30}

test network-choose-2 {within the spread the higher input resistance wins, in either order} -body {
    set a [option 0.300 2000 1]
    set b [option 0.310 5000 1]
    list [dict get [lucidgmc::network::choose [list $a $b] 0.05] rin] \
        [dict get [lucidgmc::network::choose [list $b $a] 0.05] rin]
} -result {5000 5000}

test network-choose-3 {past the spread the least alpha stays} -body {
    set a [option 0.300 2000 1]
    set b [option 0.320 5000 1]
    dict get [lucidgmc::network::choose [list $b $a] 0.05] rin
} -result 2000

test network-choose-4 {a network that misses a budget is never chosen, and none left gives nothing} -body {
    set a [option 0.20 9000 0]
    set b [option 0.30 2000 1]
    list [dict get [lucidgmc::network::choose [list $a $b] 0.05] figures alpha] \
        [lucidgmc::network::choose [list $a] 0.05]
} -result {0.30 {}}

# The network against ngspice: the same resistors with each OTA a behavioral transconductor
# (tests only). i = gm/2 vd + c3 vd^3 into each output, the cube written as a product.
proc behavioral {net gm c3 {linear 0} {amp 0.05}} {
    dict with net {}
    set lines [list "* network test: lin_ota network with behavioral OTAs"]
    if {$linear} {
        lappend lines "Vsig sig 0 dc 1 ac 1" "Ep inp 0 sig 0 0.5" "En inn 0 sig 0 -0.5"
    } else {
        set half_amp [expr {$amp / 2.0}]
        lappend lines "Vt1p inp tp sin(0 $half_amp 10e6)" "Vt2p tp 0 sin(0 $half_amp 11e6)"
        lappend lines "Vt1n inn tn sin(0 -$half_amp 10e6)" "Vt2n tn 0 sin(0 -$half_amp 11e6)"
    }
    lappend lines "R1p inp mp $r1" "R1n inn mn $r1" "R2p mp xn $r2" "R2n mn xp $r2"
    lappend lines "Rtp inp ap $top" "Rbp ap 0 $bottom" "Rtn inn an $top" "Rbn an 0 $bottom"
    lappend lines "Rp xp 0 $r" "Rn xn 0 $r" "Rsp xp 0 $rs" "Rsn xn 0 $rs"
    set half [expr {$gm / 2.0}]
    foreach {name in out sign} {aux a x 1 main m out 1} {
        set vd "v(${in}p,${in}n)"
        set f "$half*$vd + $c3*$vd*$vd*$vd"
        lappend lines "B${name}p 0 ${out}p I = $f" "B${name}n 0 ${out}n I = -($f)"
    }
    lappend lines "Rop outp 0 1000" "Ron outn 0 1000" "Rsmp outp 0 $rs" "Rsmn outn 0 $rs"
    lappend lines ".control"
    if {$linear} {
        lappend lines "op" "let alpha = v(mp) / 0.5" "print alpha"
        lappend lines "let rin = 1 / abs(i(ep))" "print rin"
        lappend lines "noise v(outp, outn) vsig lin 1 10e6 10e6" "let vn = inoise_spectrum" "print vn"
    } else {
        lappend lines "tran 0.9765625n 1.4990234375u 0.5u 0.244140625n"
        lappend lines "source [file join $::root benches twotone.ctl]"
        lappend lines {echo im3_dbc = $twotone_im3_dbc} {echo im3_sign = $twotone_im3_sign}
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc printed {names folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} { error "no $name in $folder" }
        lappend result $value
    }
    return $result
}

proc simulate {name deck names} {
    set job [dict create name $name deck $deck collect [list printed $names]]
    return [lindex [lucidgmc::runs::batches test [list $job] [file join build runs tests network $name] 1] 0]
}

# a3 that gives the reference (one OTA behind a 1/3 divider) about -50 dBc at 50 mV per tone
set c3 [expr {pow(10, -50 / 20.0) * $gm / 2.0 / (0.75 * (0.05 / 3.0) ** 2)}]

test network-sim-1 {alpha and the input resistance agree with ngspice within 0.1 %} -body {
    lassign [simulate linear [behavioral $net $gm 0 1] {alpha rin}] alpha rin
    list [near [expr {$alpha / [dict get [lucidgmc::network::analyse $net $gm] alpha]}] 1.0 1e-3] \
        [near [expr {$rin / [lucidgmc::network::input_resistance $net $gm]}] 1.0 1e-3]
} -result {ok ok}

test network-sim-2 {the resistors' and loads' noise agrees with ngspice within 1 %} -body {
    lassign [simulate noise [behavioral $net $gm 0 1] {vn}] vn
    set figures [lucidgmc::network::analyse $net $gm]
    set sense [expr {2.0 * $::four_kt / [dict get $net rs] / ($gm * $gm)}]
    set ota [dict create transistors 0.0 parts [dict create sense $sense]]
    set model [dict get [lucidgmc::network::noise $net $gm $figures $ota 2000.0] total]
    near [expr {1e9 * $vn / $model}] 1.0 0.01
} -result ok

# The null at 5 mV per tone, where the fifth order of one cubic acting on the other is 40 dB down
proc null_trials {net gm c3 amp tag} {
    set figures [lucidgmc::network::analyse $net $gm]
    set total [expr {[dict get $net top] + [dict get $net bottom]}]
    set k2 [dict get $figures k2_cancel]
    set ideal [dict get [lucidgmc::network::ideal [expr {[dict get $net r2] / ([dict get $net r1] + [dict get $net r2])}] \
        [expr {[dict get $net r1] / ([dict get $net r1] + [dict get $net r2]) * $gm \
            / (1.0 / [dict get $net r] + 1.0 / [dict get $net rs])}]] k2]
    set results [dict create]
    foreach {name value} [list null $k2 low [expr {0.97 * $k2}] high [expr {1.03 * $k2}] ideal $ideal] {
        set trial [dict replace $net top [expr {(1.0 - $value) * $total}] bottom [expr {$value * $total}]]
        dict set results $name [lindex [simulate ${tag}_$name [behavioral $trial $gm $c3 0 $amp] {im3_dbc}] 0]
    }
    return $results
}

check network-sim-3 {at 5 mV per tone the network's k2 is the null, 3 % off either way and the ideal relation's k2 miss it} {
    set trials [null_trials $net $gm $c3 0.005 small]
    dict with trials {
        list [expr {$low > $null + 10.0}] [expr {$high > $null + 10.0}] [expr {$ideal > $null + 30.0}]
    }
} {1 1 1}

# At the testbench's 50 mV per tone the fifth order of one cubic acting on the other remains
# near -71 dBc at the null.
check network-sim-4 {at 50 mV per tone the network's k2 is the null, and the ideal relation's k2 misses it} {
    set trials [null_trials $net $gm $c3 0.05 large]
    dict with trials {
        list [expr {$null < -65.0}] [expr {$low > $null + 3.0}] [expr {$high > $null + 3.0}] \
            [expr {$ideal > $null + 15.0}]
    }
} {1 1 1 1}

# the committed first network

test network-sizes-1 {the main and aux pairs equal the reference's pair} -body {
    set sizes [lucidgmc::sizes::read design/lin_ota.sizes.tcl]
    set pair [dict get $sizes gmc_ota in]
    list [expr {[dict get $sizes lin_ota in_main] eq $pair}] [expr {[dict get $sizes lin_ota in_aux] eq $pair}] \
        [expr {[dict get [lucidgmc::sizes::read design/ref_ota.sizes.tcl] gmc_ota] eq [dict get $sizes gmc_ota]}]
} -result {1 1 1}

test network-sizes-2 {every network resistor is a whole number of one unit} -body {
    set sizes [lucidgmc::sizes::read design/lin_ota.sizes.tcl]
    set units {}
    foreach group {r1 r2 r_aux k2_top k2_bottom} {
        set entry [dict get $sizes lin_ota $group]
        lappend units [list [dict get $entry w] [dict get $entry l]]
        if {![string is integer -strict [dict get $entry n]]} { return "$group n is not whole" }
    }
    llength [lsort -unique $units]
} -result 1

test network-sizes-3 {the committed network predicts the aux CMFB peak at or under the spec's -7 dB} -body {
    set spec [lindex [lucidgmc::read_settings test specs/lin_ota.tcl spec] 0]
    set limit [dict get $spec budgets cmfb_peak_db]
    set network [lindex [lucidgmc::read_settings test design/lin_ota.sizes.tcl network] 0]
    list $limit [expr {[dict get $network cmfb_peak_db] <= $limit}]
} -result {-7 1}

cleanupTests
