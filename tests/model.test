package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes runs charts im3check network trims model model_network} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]
cd $root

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

# the third-order kernel by hand: with the aux cubic off and no capacitance, only the main OTA
# distorts, and its products over its tones are 3/4 k3 (alpha amp/2)^2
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
    lappend lines "Ep inp 0 sig 0 0.5" "En inn 0 sig 0 -0.5"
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
test model-cubic-ngspice {the third-order output agrees with ngspice within 0.5 dB at three settings} -body {
    set jobs {}
    set settings {null {} rc {rc 1500} both {top 4000 rc 4000}}
    foreach {name changes} $settings {
        lappend jobs [dict create name $name deck [cubic_deck [dict merge $base $changes] 0.01] collect cubic_im3]
    }
    set found [lucidgmc::runs::batches test $jobs [file join build runs tests model] 3]
    set result {}
    foreach {name changes} $settings simulated $found {
        set predicted [dict get [lucidgmc::model::two_tone [dict merge $base $changes] 10e6 11e6 0.01] im3_dbc]
        lappend result [near $predicted $simulated 0.5]
    }
    set result
} -result {ok ok ok}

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

# the committed design's pieces

set fake_design [dict create base $base rc_values [lrepeat 64 2659.0] k2_values [lrepeat 16 0.4444] source_ohm 1742.0]

test model-codes-range {the last codes are taken, and a code just past either ladder's end is refused} -body {
    list [dict get [lucidgmc::model::at_codes $fake_design 15 63] rc] \
        [catch {lucidgmc::model::at_codes $fake_design 16 0}] [catch {lucidgmc::model::at_codes $fake_design -1 0}] \
        [catch {lucidgmc::model::at_codes $fake_design 0 64}] [catch {lucidgmc::model::at_codes $fake_design 0 seven}]
} -result {2659.0 1 1 1 1}

test model-codes-divider {a balance code sets k2 at the divider's source resistance} -body {
    set net [lucidgmc::model::at_codes $fake_design 3 10]
    set top [dict get $net top]
    set bottom [dict get $net bottom]
    list [near [expr {$bottom / ($top + $bottom)}] 0.4444 1e-12] [near [expr {$top * $bottom / ($top + $bottom)}] 1742.0 1e-9]
} -result {ok ok}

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

# input

test model-missing {a network without one of its values fails} -body {
    lucidgmc::model::two_tone [dict remove $base cx] 10e6 11e6 0.05
} -returnCodes error -result {model: the network has no cx}

test model-garbled {a value that is no number, or a resistor that is not positive, fails} -body {
    list [catch {lucidgmc::model::two_tone [dict replace $base rc 2k7] 10e6 11e6 0.05} one] $one \
        [catch {lucidgmc::model::two_tone [dict replace $base r2 0] 10e6 11e6 0.05} two] $two
} -result {1 {model: rc is not a number: '2k7'} 1 {model: r2 must be positive}}

cleanupTests
