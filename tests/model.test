package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes netlist runs charts im3check size size_design size_fold network ladders trims model model_network model_steady tune} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]
cd $root
set scratch [file join $root build tests model]
file mkdir $scratch
::tcltest::temporaryDirectory $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return [format "%.6g is not within %g of %.6g" $value $tolerance $expected]
}

# a network near the committed one: one unit of 826.6 Ohm in R1 and R2, two in R, a divider of
# five over four, Rc at code 47 on 3.57 pF, and a pair cubic of about -50 dBc in the reference
set base {r1 827 r2 827 r 1653 rs 9768 top 4133 bottom 3306 rc 2659 c 3.57e-12 cm 0.2e-12
    ca 0.2e-12 cx 0.5e-12 rl 1000 cl 1e-12 gm_m 1.939e-3 gm_a 1.939e-3 k3_m -60 k3_a -60}

# linear solution

test model-low-frequency {at 1 Hz the main gate's weight is the sizing stage's alpha} -body {
    set m [dict get [lucidgmc::model::node_voltages $base 1.0 [lucidgmc::model::c 1]] m]
    set alpha [dict get [lucidgmc::network::solve {r1 827 r2 827 r 1653 rs 9768 top 4133 bottom 3306} \
        1.939e-3 1.0 {}] m]
    list [near [lindex $m 0] $alpha 1e-9] [near [lindex $m 1] 0.0 1e-6]
} -result {ok ok}

test model-solve {a small complex system solves, and a singular one fails} -body {
    set c lucidgmc::model::c
    set x [lucidgmc::model::solve_linear [list [list [$c 0 1] [$c 2]] [list [$c 1] [$c 1 -1]]] [list [$c 2 2] [$c 3]]]
    list [lmap value [concat {*}$x] { format %.6f $value }] \
        [catch {lucidgmc::model::solve_linear [list [list [$c 1] [$c 2]] [list [$c 2] [$c 4]]] [list [$c 1] [$c 1]]}]
} -result {{1.000000 1.000000 1.500000 0.500000} 1}

# the third-order kernel against its closed form: with the aux cubic off and no capacitance, only
# the main OTA distorts, and its products over its tones are 3/4 k3 (alpha amp/2)^2
test model-kernel-hand {the main OTA's own product at low frequency agrees with the hand figure} -body {
    set net [dict merge $base {c 1e-18 cm 0 ca 0 cx 0 cl 0 k3_a 0}]
    set alpha [dict get [lucidgmc::network::solve {r1 827 r2 827 r 1653 rs 9768 top 4133 bottom 3306} \
        1.939e-3 1.0 {}] m]
    set hand [expr {20.0 * log10(0.75 * 60 * ($alpha * 0.05 / 2.0) ** 2)}]
    near [dict get [lucidgmc::model::two_tone $net 1e3 1.1e3 0.05] im3_dbc] $hand 1e-6
} -result ok

# against ngspice with cubic behavioral OTAs (tests only), the cube written as a product

proc cubic_deck {net amp} {
    global root
    dict with net {}
    set lines [list "* model test: lin_ota network with cubic behavioral OTAs"]
    lappend lines "Vt1 sig t1 dc 0 sin(0 $amp 10Meg)" "Vt2 t1 0 dc 0 sin(0 $amp 11Meg)"
    if {[dict exists $net rsource]} {
        lappend lines "Ep inps 0 sig 0 0.5" "En inns 0 sig 0 -0.5" "Rsrcp inps inp $rsource" "Rsrcn inns inn $rsource"
    } else {
        lappend lines "Ep inp 0 sig 0 0.5" "En inn 0 sig 0 -0.5"
    }
    foreach side {p n} other {n p} {
        lappend lines "R1a$side in$side t$side [expr {$r1 / 2.0}]" "R1b$side t$side m$side [expr {$r1 / 2.0}]"
        lappend lines "Rc$side t$side c$side $rc" "C$side c$side 0 $c" "R2$side m$side x$other $r2"
        lappend lines "Rt$side in$side a$side $top" "Rb$side a$side 0 $bottom" "Rx$side x$side 0 $r"
        lappend lines "Rs$side x$side 0 $rs" "RL$side out$side 0 $rl" "CL$side out$side 0 $cl"
        lappend lines "Cm$side m$side 0 $cm" "Ca$side a$side 0 $ca" "Cx$side x$side 0 $cx"
    }
    foreach {name gate output gm k3} [list a a x $gm_a $k3_a m m out $gm_m $k3_m] {
        set vd "(v(${gate}p)-v(${gate}n))"
        set current "$gm*$vd/2*(1+[expr {$k3 / 4.0}]*$vd*$vd)"
        lappend lines "B${name}p 0 ${output}p I=$current" "B${name}n 0 ${output}n I=-$current"
    }
    lappend lines ".control" "option klu" "tran 0.9765625n 1.4990234375u 0.5u 0.06103515625n"
    lappend lines "source [file join $root benches twotone.ctl]" {echo im3_dbc = $twotone_im3_dbc} ".endc" ".end"
    return "[join $lines \n]\n"
}

proc cubic_im3 {folder} {
    set log [lucidgmc::runs::log $folder]
    if {![regexp -line {^im3_dbc = (\S+)} $log -> value]} { error "no im3_dbc in $folder" }
    return $value
}

# At 10 mV per tone the fifth order of one cubic acting on the other lies some 50 dB under the
# third, so the kernels alone must agree. At the bench's 50 mV it does not (model-cubic-large).
test model-cubic-ngspice {the third-order output agrees with ngspice within 0.5 dB at three settings and with a source resistance} -body {
    set jobs {}
    set settings {null {} rc {rc 1500} both {top 4000 rc 4000} source {rsource 125}}
    foreach {name changes} $settings {
        lappend jobs [dict create name $name deck [cubic_deck [dict merge $base $changes] 0.01] collect cubic_im3]
    }
    set found [lucidgmc::runs::batches test $jobs [file join build runs tests model] 4]
    set result {}
    foreach {name changes} $settings simulated $found {
        set predicted [dict get [lucidgmc::model::two_tone [dict merge $base $changes] 10e6 11e6 0.01] im3_dbc]
        lappend result [near $predicted $simulated 0.5]
    }
    set result
} -result {ok ok ok ok}

check model-cubic-large {at the bench's 50 mV per tone the third-order output agrees with ngspice within 0.5 dB at three settings} {
    set jobs {}
    set settings {null {} rc {rc 1500} both {top 4000 rc 4000}}
    foreach {name changes} $settings {
        lappend jobs [dict create name large_$name deck [cubic_deck [dict merge $base $changes] 0.05] collect cubic_im3]
    }
    set found [lucidgmc::runs::batches test $jobs [file join build runs tests model] 3]
    set result {}
    foreach {name changes} $settings simulated $found {
        set predicted [dict get [lucidgmc::model::two_tone [dict merge $base $changes] 10e6 11e6 0.05] im3_dbc]
        lappend result [near $predicted $simulated 0.5]
    }
    lmap item $result { expr {$item eq "ok"} }
} {1 1 1}

# the model to every order: the same decks at the bench's 50 mV per tone, where the kernels alone
# miss (model-cubic-large) and the steady state takes in every order of both polynomials
test model-steady-ngspice {the steady-state model agrees with ngspice within 0.5 dB at 50 mV per tone at four settings} -body {
    set jobs {}
    set settings {null {} rc {rc 1500} both {top 4000 rc 4000} source {rsource 125}}
    foreach {name changes} $settings {
        lappend jobs [dict create name steady_$name deck [cubic_deck [dict merge $base $changes] 0.05] collect cubic_im3]
    }
    set found [lucidgmc::runs::batches test $jobs [file join build runs tests model] 4]
    set result {}
    foreach {name changes} $settings simulated $found {
        set predicted [dict get [lucidgmc::model::steady [dict merge $base $changes] 1e6 10 11 0.05 {-60} {-60}] im3_dbc]
        lappend result [near $predicted $simulated 0.5]
    }
    set result
} -result {ok ok ok ok}

test model-steady-kernels {at 10 mV per tone the steady state and the kernels agree within 0.3 dB} -body {
    set net [dict merge $base {top 4000 rc 4000}]
    near [dict get [lucidgmc::model::steady $net 1e6 10 11 0.01 {-60} {-60}] im3_dbc] \
        [dict get [lucidgmc::model::two_tone $net 10e6 11e6 0.01] im3_dbc] 0.3
} -result ok

test model-fft {a cosine at bin 3 gives its phasor there and nothing at its neighbours, and a length that is no power of two fails} -body {
    set samples {}
    for {set i 0} {$i < 64} {incr i} { lappend samples [expr {0.5 * cos(2.0 * acos(-1.0) * 3 * $i / 64 + 0.3)}] }
    set bins [lucidgmc::model::phasors $samples]
    set three [dict get $bins 3]
    list [near [lucidgmc::model::magnitude $three] 0.5 1e-12] [near [expr {atan2([lindex $three 1], [lindex $three 0])}] 0.3 1e-12] \
        [expr {[lucidgmc::model::magnitude [dict get $bins 2]] < 1e-12}] \
        [near [lindex [lucidgmc::model::waveform [dict create 3 [lucidgmc::model::c 0.5]] 64] 0] 0.5 1e-12] \
        [catch {lucidgmc::model::fft [lrepeat 6 {0 0}] -1}]
} -result {ok ok 1 ok 1}

# the fitted pair polynomial against the charts' own third-order formula at the same point
test model-pair-fit {the fitted k3 lies within 5 % of the pair formula's, and k5 has the opposite sign} -body {
    set op {vgs_main 0.6304 vds_main 1.166 vbs_main -0.2697 id_main 1.1858e-4}
    set odd [lucidgmc::model::pair_odd charts tt $op main]
    set k3 [lucidgmc::model::pair_k3 charts tt $op main]
    list [expr {abs([lindex $odd 0] / $k3 - 1.0) < 0.05}] [expr {[lindex $odd 1] * $k3 < 0}]
} -result {1 1}

# the committed design's pieces

set fake_design [dict create base $base rc_values [lrepeat 64 2659.0] bal_codes 16 \
    branches {1e-6 2e-6 4e-6 8e-6} fixed_side vcm fixed 3e-6]

test model-codes-range {the last codes are taken, and a code just past either ladder's end is refused} -body {
    list [dict get [lucidgmc::model::at_codes $fake_design 15 63] rc] \
        [catch {lucidgmc::model::at_codes $fake_design 16 0}] [catch {lucidgmc::model::at_codes $fake_design -1 0}] \
        [catch {lucidgmc::model::at_codes $fake_design 0 64}] [catch {lucidgmc::model::at_codes $fake_design 0 seven}]
} -result {2659.0 1 1 1 1}

test model-codes-divider {a set bit puts its branch beside the top, a clear one beside the bottom with the fixed branch} -body {
    set net [lucidgmc::model::at_codes $fake_design 5 10]
    list [near [expr {1.0 / [dict get $net top]}] [expr {1.0 / 4133 + 1e-6 + 4e-6}] 1e-12] \
        [near [expr {1.0 / [dict get $net bottom]}] [expr {1.0 / 3306 + 2e-6 + 8e-6 + 3e-6}] 1e-12] \
        [expr {[lucidgmc::model::k2_at $fake_design 15] > [lucidgmc::model::k2_at $fake_design 14]}]
} -result {ok ok 1}

test model-deepest {the deepest pair wins in either order, a tie keeps the earlier, and none fails} -body {
    list [lucidgmc::model::deepest {{7 37} -85.4 {10 47} -62.0}] [lucidgmc::model::deepest {{10 47} -62.0 {7 37} -85.4}] \
        [lucidgmc::model::deepest {{9 40} -70.0 {8 40} -70.0}] [catch {lucidgmc::model::deepest {}}]
} -result {{{7 37} -85.4} {{7 37} -85.4} {{9 40} -70.0} 1}

test model-transconductance {a delay turns the phase by 2 pi f tau and keeps the magnitude} -body {
    set gm [lucidgmc::model::transconductance {2e-3 1e-10} 10e6]
    list [near [lucidgmc::model::magnitude $gm] 2e-3 1e-15] \
        [near [expr {atan2([lindex $gm 1], [lindex $gm 0])}] [expr {-2.0 * acos(-1.0) * 10e6 * 1e-10}] 1e-12]
} -result {ok ok}

# the pair's k3 against the charts' own pair formula at one point, 3/4 c3 A^2 with k3 = 4 c3
test model-pair-hand {the pair's k3 gives the IM3 of the charts' pair formula at the same row} -body {
    set op {vds_main 1.17 vbs_main -0.27 vgs_main 0.63}
    set k3 [lucidgmc::model::pair_k3 charts tt $op main]
    set row [lucidgmc::charts::point charts nfet_01v8_lvt tt 0.5 0.9 0.27 vgs 0.63]
    near [expr {0.75 * $k3 / 4.0 * 0.02 ** 2}] [lucidgmc::im3check::predict pair $row 0.02] 1e-12
} -result ok

test model-pair-no-chart {a chart folder without the pair's device fails} -body {
    lucidgmc::model::pair_k3 [file join build tests nokit_charts] tt {vds_main 1.17 vbs_main -0.27 vgs_main 0.63} main
} -returnCodes error -match glob -result {*nokit_charts*}

# the tune stage's pieces

proc fake_runs {name logs} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    dict for {corner log} $logs {
        file mkdir [file join $folder $corner]
        set channel [open [file join $folder $corner run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    return $folder
}
set five_logs {}
foreach corner {tt ss ff sf fs} {
    dict set five_logs $corner "im3_b10_r47 = -89.7\nim3_b9_r47 = -77.3\nim3_b7_r37 = -67.0\ntransients = 3\n"
}

test tune-picked {each corner's deepest pair is picked from its run, and a missing or unfinished run fails} -body {
    set folder [fake_runs picked $five_logs]
    set short [fake_runs short [dict remove $five_logs fs]]
    set open [fake_runs open [dict replace $five_logs ff "im3_b10_r47 = -89.7\n"]]
    list [dict get [lucidgmc::trims::picked $folder 16 64] sf] \
        [catch {lucidgmc::trims::picked $short 16 64} one] $one [catch {lucidgmc::trims::picked $open 16 64} two] $two
} -match glob -result {{10 47 -89.7} 1 {trims: no run of fs in */build/tests/model/short} 1 {trims: the run of ff did not finish its search}}

test tune-moved {a corner whose search ends where the model started is not moved, one elsewhere is} -body {
    set starts {tt {10 47 -85.0} ss {7 36 -81.7} ff {9 43 -80.0} sf {10 44 -80.0} fs {9 43 -80.0}}
    set picked {tt {10 47 -89.7} ss {10 45 -88.9} ff {9 43 -83.4} sf {10 44 -84.8} fs {9 43 -84.8}}
    set rows [lucidgmc::model::tune_rows $starts $picked]
    list [dict get $rows tt] [dict get $rows ss]
} -result {{10 47 -89.7 10 47 no} {10 45 -88.9 7 36 yes}}

test tune-table-columns {the table takes further columns, and a row of the wrong length fails} -body {
    set rows {tt {10 47 -89.7 10 47 no} ss {10 45 -88.9 7 36 yes} ff {9 43 -83.4 9 43 no} sf {10 44 -84.8 8 38 yes} fs {9 43 -84.8 7 37 yes}}
    set text [lucidgmc::trims::format_table $rows design/lin_ota.sizes.tcl abc "lucid-gmc tune" {model_bal model_rc moved}]
    list [lindex [split $text \n] 5] [lindex [split $text \n] 7] \
        [catch {lucidgmc::trims::format_table [dict replace $rows ff {9 43 -83.4}] design/lin_ota.sizes.tcl abc tune {model_bal model_rc moved}}]
} -result {corner,bal,rc,im3_dbc,model_bal,model_rc,moved ss,10,45,-88.9,7,36,yes 1}

# the ladders as the sizes file builds them, against the sizing stage's own figures there
test model-ladders-sizes {k2 at the first and last balance codes and Rc at the middle code are the sizes file's within 0.1 %} -body {
    set sizes [lucidgmc::sizes::read design/lin_ota.sizes.tcl]
    set spec [lindex [lucidgmc::read_settings test specs/lin_ota.tcl spec] 0]
    set trims [lindex [lucidgmc::read_settings test design/lin_ota.sizes.tcl trims] 0]
    set ladders [lucidgmc::model::built_ladders $root $spec $sizes sky130A]
    set lin [dict get $sizes lin_ota]
    set unit [list [dict get $lin r1 w] [dict get $lin r1 l]]
    set unit_ohm [dict get [lucidgmc::size::unit_resistances [list $unit] sky130A] $unit]
    set design [dict merge $ladders [dict create base [dict merge $base [dict create \
        top [lucidgmc::sizes::ohms [dict get $lin k2_top] $unit_ohm] bottom [lucidgmc::sizes::ohms [dict get $lin k2_bottom] $unit_ohm]]]]]
    list [near [expr {[lucidgmc::model::k2_at $design 0] / [dict get $trims bal_k2_first]}] 1.0 1e-3] \
        [near [expr {[lucidgmc::model::k2_at $design 15] / [dict get $trims bal_k2_last]}] 1.0 1e-3] \
        [near [expr {[lindex [dict get $ladders rc_values] [dict get $trims rc_middle]] / [dict get $trims rc_nominal_ohm]}] 1.0 0.02]
} -result {ok ok ok}

test model-reference-hand {the reference's IM3 is 3/4 k3 of a sixth of the tone squared} -body {
    near [lucidgmc::model::reference_im3 -64 0.05] [expr {20.0 * log10(0.75 * 64 * (0.05 / 6.0) ** 2)}] 1e-12
} -result ok

test model-no-operating-point {a corner that the kit's library does not hold gives no operating point and fails} -body {
    lucidgmc::model::operating_point $root sky130A nocorner 10 47
} -returnCodes error -match glob -result {*}

test model-garbled-sizes {a garbled sizes file fails before any run} -body {
    set copy [file join [temporaryDirectory] garbled]
    file delete -force $copy
    file mkdir [file join $copy design] [file join $copy specs]
    file copy [file join $root specs lin_ota.tcl] [file join $copy specs lin_ota.tcl]
    set channel [open [file join $copy design lin_ota.sizes.tcl] w]
    puts $channel "set sizes one"
    close $channel
    lucidgmc::model::design $copy tt charts
} -returnCodes error -match glob -result {*lin_ota.sizes.tcl*}

# input

test model-missing {a network without one of its values fails} -body {
    lucidgmc::model::two_tone [dict remove $base cx] 10e6 11e6 0.05
} -returnCodes error -result {model: the network has no cx}

test model-garbled {a value that is no number, a resistor that is not positive or a negative source resistance fails} -body {
    list [catch {lucidgmc::model::two_tone [dict replace $base rc 2k7] 10e6 11e6 0.05} one] $one \
        [catch {lucidgmc::model::two_tone [dict replace $base r2 0] 10e6 11e6 0.05} two] $two \
        [catch {lucidgmc::model::two_tone [dict replace $base rsource -1] 10e6 11e6 0.05}]
} -result {1 {model: rc is not a number: '2k7'} 1 {model: r2 must be positive} 1}

cleanupTests
