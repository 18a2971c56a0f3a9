package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]

proc printed {text} {
    return [dict create status 0 output $text]
}

test spice-figure-1 {a figure printed once reads} -body {
    spice::figure [printed "Circuit: test\nim3_dbc = -72.5\n"] im3_dbc
} -result -72.5

test spice-figure-2 {a missing or repeated figure fails} -body {
    list [catch {spice::figure [printed "pm_deg = 60\n"] im3_dbc} one] $one \
        [catch {spice::figure [printed "im3_dbc = -72\nim3_dbc = -73\n"] im3_dbc} two] $two
} -result {1 {spice: no im3_dbc in the log} 1 {spice: im3_dbc printed 2 times}}

foreach {name value} {nan nan minus-nan -nan inf inf minus-inf -inf} {
    test spice-figure-$name "a figure of $value fails" -body {
        spice::figure [printed "im3_dbc = $value\n"] im3_dbc
    } -returnCodes error -result "spice: im3_dbc is not a number: '$value'"
}

cleanupTests
