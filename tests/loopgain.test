package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
namespace import spice::near

# Loop of loopgain_loop.inc: T = gain * 1 mS * (Ro || Rin || Co + Cin) / (1 + s * 1k * c1)
proc known_loop {gain rin c1 frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set conductance [expr {1.0 / 10e3 + 1.0 / $rin}]
    set susceptance [expr {$omega * 1.5e-12}]
    set magnitude [expr {$gain * 1e-3 / hypot($conductance, $susceptance)
        / hypot(1.0, $omega * 1e3 * $c1)}]
    set phase [expr {-atan2($susceptance, $conductance) - atan($omega * 1e3 * $c1)}]
    return [list $magnitude [expr {$phase * 180 / acos(-1)}]]
}

proc known_margin {gain rin c1} {
    set low 1e4
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [known_loop $gain $rin $c1 $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {180 + [lindex [known_loop $gain $rin $c1 $low] 1]}] $low]
}

# Loop of loopgain_resonant.sp: the R1 C1 pole becomes 1 / (1 - w^2 L1 C1 + j w R1 C1)
proc resonant_loop {gain frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set conductance [expr {1.0 / 10e3 + 1.0 / 20e3}]
    set susceptance [expr {$omega * 1.5e-12}]
    set section [expr {hypot(1.0 - $omega * $omega * 253e-6 * 100e-12, $omega * 800 * 100e-12)}]
    return [list [expr {$gain * 1e-3 / hypot($conductance, $susceptance) / $section}]]
}

# The script compares sweep points only, so the hand peak is taken on the same 40 points a
# decade from 10 kHz to 10 GHz. LOOP is a command that takes the frequency last.
proc sweep_peak_db {loop} {
    set peak {}
    for {set point 0} {$point <= 240} {incr point} {
        set magnitude [lindex [{*}$loop [expr {1e4 * 10 ** ($point / 40.0)}]] 0]
        set gain_db [expr {20 * log10($magnitude)}]
        if {$peak eq {} || $gain_db > $peak} { set peak $gain_db }
    }
    return $peak
}

proc low_db {loop} {
    return [expr {20 * log10([lindex [{*}$loop 1e4] 0])}]
}

# figures of both loops in a two-probe run
proc two_loop_figures {run} {
    set names {main_pm_deg main_unity_hz main_dc_db main_peak_db main_crosses
        aux_pm_set aux_dc_db aux_peak_db aux_crosses probes_ac}
    set figures [dict create]
    foreach name $names { dict set figures $name [spice::figure $run $name] }
    return $figures
}

# crossing loops

test loopgain-known {phase margin and unity frequency of a known two-pole loop} -body {
    set run [spice::run loopgain_known]
    lassign [known_margin 10 20e3 0.1e-12] margin unity
    list [dict get $run status] \
        [expr {abs([spice::figure $run pm_deg] - $margin) < 0.2}] \
        [expr {abs([spice::figure $run unity_hz] / $unity - 1) < 0.01}] \
        [expr {abs([spice::figure $run dc_db] - 20 * log10(10 * 1e-3 / (1e-4 + 5e-5))) < 0.01}] \
        [near [spice::figure $run peak_db] [sweep_peak_db {known_loop 10 20e3 0.1e-12}] 0.05] \
        [spice::figure $run crosses]
} -result {0 1 1 1 ok 1}

test loopgain-hand-margin {the hand calculation itself sits near 61 degrees} -body {
    lassign [known_margin 10 20e3 0.1e-12] margin
    expr {$margin > 50 && $margin < 65}
} -result 1

test loopgain-over-unity {a loop gain just over unity crosses and has a phase margin} -body {
    set run [spice::run loopgain_just_over]
    lassign [known_margin 0.159 20e3 0.1e-12] margin
    list [dict get $run status] [spice::figure $run crosses] \
        [expr {[spice::figure $run dc_db] > 0}] \
        [near [spice::figure $run pm_deg] $margin 0.2] \
        [near [spice::figure $run peak_db] [sweep_peak_db {known_loop 0.159 20e3 0.1e-12}] 0.05]
} -result {0 1 1 ok ok}

test loopgain-positive {a loop of positive feedback fails} -body {
    set run [spice::run loopgain_positive]
    list [dict get $run status] [spice::error_line $run loopgain]
} -match glob -result {1 *not negative feedback*}

# loops under unity

test loopgain-under-unity {a loop gain just under unity, which used to fail, gives its peak and no crossing} -body {
    set run [spice::run loopgain_weak]
    set hand [sweep_peak_db {known_loop 0.141 20e3 0.1e-12}]
    list [dict get $run status] [spice::figure $run crosses] [spice::figure $run pm_set] \
        [near [spice::figure $run peak_db] $hand 0.05] [expr {$hand < 0 && $hand > -1}]
} -result {0 0 0 ok 1}

test loopgain-past-6db {a peak just over -6 dB is reported as it is} -body {
    set run [spice::run loopgain_past_6db]
    set hand [sweep_peak_db {known_loop 0.0760 20e3 0.1e-12}]
    list [dict get $run status] [spice::figure $run crosses] [spice::figure $run pm_set] \
        [near [spice::figure $run peak_db] $hand 0.05] [expr {$hand > -6 && $hand < -5.8}]
} -result {0 0 0 ok 1}

test loopgain-inside-6db {a peak just under -6 dB is reported as it is} -body {
    set run [spice::run loopgain_inside_6db]
    set hand [sweep_peak_db {known_loop 0.0743 20e3 0.1e-12}]
    list [dict get $run status] [spice::figure $run crosses] [spice::figure $run pm_set] \
        [near [spice::figure $run peak_db] $hand 0.05] [expr {$hand < -6 && $hand > -6.2}]
} -result {0 0 0 ok 1}

test loopgain-hand-resonant {the resonant loop starts under unity and peaks over it} -body {
    list [expr {[low_db {resonant_loop 0.106}] < 0}] [expr {[sweep_peak_db {resonant_loop 0.106}] > 0}]
} -result {1 1}

test loopgain-rises-over-unity {a loop that starts under unity and rises over it fails} -body {
    set run [spice::run loopgain_resonant]
    set line [spice::error_line $run loopgain]
    set peak [expr {[regexp {to (\S+) dB} $line -> value] ? $value : {}}]
    list [dict get $run status] [string match "*rises above unity*" $line] \
        [near $peak [sweep_peak_db {resonant_loop 0.106}] 0.05]
} -result {1 1 ok}

# probes named by the deck

test loopgain-two-probes {two probes in one deck give each loop its own figures} -body {
    set figures [two_loop_figures [spice::run loopgain_two_probes]]
    lassign [known_margin 10 20e3 0.1e-12] margin unity
    list [near [dict get $figures main_pm_deg] $margin 0.2] \
        [expr {abs([dict get $figures main_unity_hz] / $unity - 1) < 0.01}] \
        [dict get $figures main_crosses] \
        [near [dict get $figures aux_peak_db] [sweep_peak_db {known_loop 0.0474 20e3 0.1e-12}] 0.05] \
        [dict get $figures aux_crosses] [dict get $figures aux_pm_set] [dict get $figures probes_ac]
} -result {ok 1 1 ok 0 0 0}

test loopgain-two-probes-order {the order of the two measurements does not change them} -body {
    set first [two_loop_figures [spice::run loopgain_two_probes]]
    set second [two_loop_figures [spice::run loopgain_two_probes_reversed]]
    set differ {}
    dict for {name value} $first {
        if {[dict get $second $name] != $value} { lappend differ $name }
    }
    set differ
} -result {}

# decks and probes

test loopgain-required-crossing {a deck that needs a crossing for pm_deg fails on a loop under unity} -body {
    set run [spice::run loopgain_required]
    list [dict get $run status] [spice::error_line $run loopgain] \
        [dict exists [spice::figures [dict get $run output]] pm_deg]
} -match glob -result {1 *no unity crossing* 0}

test loopgain-no-probe {a deck without the probe's current source fails} -body {
    set run [spice::run loopgain_noprobe]
    list [dict get $run status] [spice::error_line $run loopgain]
} -match glob -result {1 *no probe sources*}

# lin_ota's pick of the worse CMFB loop (benches/lin_ota_margin.ctl)

proc margin_run {name} {
    set run [spice::run lin_ota_margin_$name]
    set printed [spice::figures [dict get $run output]]
    set margins {}
    foreach loop {main aux} {
        if {[dict exists $printed ${loop}_pm_deg]} { lappend margins [spice::figure $run ${loop}_pm_deg] }
    }
    return [dict create run $run margins $margins]
}

test margin-main-less {with both loops crossing the main loop's smaller margin is picked} -body {
    set found [margin_run main_less]
    set run [dict get $found run]
    lassign [dict get $found margins] main aux
    list [dict get $run status] [near [spice::figure $run pm_deg] $main 1e-4] \
        [near $main [lindex [known_margin 30 20e3 0.1e-12] 0] 0.2] [expr {$aux > $main + 10}]
} -result {0 ok ok 1}

test margin-aux-less {with both loops crossing the aux loop's smaller margin is picked} -body {
    set found [margin_run aux_less]
    set run [dict get $found run]
    lassign [dict get $found margins] main aux
    list [dict get $run status] [near [spice::figure $run pm_deg] $aux 1e-4] \
        [near $aux [lindex [known_margin 30 20e3 0.1e-12] 0] 0.2] [expr {$main > $aux + 10}]
} -result {0 ok ok 1}

test margin-main-only {a main loop that crosses alone gives its margin} -body {
    set found [margin_run main_only]
    set run [dict get $found run]
    list [dict get $run status] [llength [dict get $found margins]] \
        [near [spice::figure $run pm_deg] [lindex [known_margin 10 20e3 0.1e-12] 0] 0.2]
} -result {0 1 ok}

test margin-aux-only {an aux loop that crosses alone gives its margin} -body {
    set found [margin_run aux_only]
    set run [dict get $found run]
    list [dict get $run status] [llength [dict get $found margins]] \
        [near [spice::figure $run pm_deg] [lindex [known_margin 10 20e3 0.1e-12] 0] 0.2]
} -result {0 1 ok}

test margin-neither {with neither loop crossing the run fails and prints no margin} -body {
    set run [dict get [margin_run neither] run]
    list [dict get $run status] [spice::error_line $run lin_ota] \
        [dict exists [spice::figures [dict get $run output]] pm_deg]
} -match glob -result {1 {*no CMFB loop crosses unity*} 0}

test margin-missing {a loop that was never measured fails the pick} -body {
    set run [dict get [margin_run missing] run]
    list [dict get $run status] [spice::error_line $run lin_ota] \
        [dict exists [spice::figures [dict get $run output]] pm_deg]
} -match glob -result {1 {*lin_aux_crosses is missing*} 0}

test margin-garbled {a crossing flag other than 0 or 1, or a margin that is no number, fails the pick} -body {
    set flag [dict get [margin_run flag] run]
    set margin [dict get [margin_run garbled] run]
    list [dict get $flag status] [spice::error_line $flag lin_ota] \
        [dict get $margin status] [spice::error_line $margin lin_ota] \
        [dict exists [spice::figures "[dict get $flag output][dict get $margin output]"] pm_deg]
} -match glob -result {1 {*lin_aux_crosses is missing or not 0 or 1} 1 {*lin_aux_pm is missing or no number} 0}

cleanupTests
