package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]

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

test loopgain-known {phase margin and unity frequency of a known two-pole loop} -body {
    set run [spice::run loopgain_known]
    lassign [known_margin 10 20e3 0.1e-12] margin unity
    list [dict get $run status] \
        [expr {abs([spice::figure $run pm_deg] - $margin) < 0.2}] \
        [expr {abs([spice::figure $run unity_hz] / $unity - 1) < 0.01}] \
        [expr {abs([spice::figure $run dc_db] - 20 * log10(10 * 1e-3 / (1e-4 + 5e-5))) < 0.01}]
} -result {0 1 1 1}

test loopgain-hand-margin {the hand calculation itself sits near 58 degrees} -body {
    lassign [known_margin 10 20e3 0.1e-12] margin
    expr {$margin > 50 && $margin < 65}
} -result 1

test loopgain-positive {a loop of positive feedback fails} -body {
    set run [spice::run loopgain_positive]
    list [dict get $run status] [spice::error_line $run loopgain]
} -match glob -result {1 *not negative feedback*}

test loopgain-under-unity {a loop gain just under unity fails} -body {
    set run [spice::run loopgain_weak]
    list [dict get $run status] [spice::error_line $run loopgain]
} -match glob -result {1 *no unity crossing*}

test loopgain-over-unity {a loop gain just over unity is measured} -body {
    set run [spice::run loopgain_just_over]
    list [dict get $run status] [expr {[spice::figure $run dc_db] > 0}]
} -result {0 1}

test loopgain-no-probe {a deck without the probe's current source fails} -body {
    set run [spice::run loopgain_noprobe]
    list [dict get $run status] [spice::error_line $run loopgain]
} -match glob -result {1 *no probe sources*}

cleanupTests
