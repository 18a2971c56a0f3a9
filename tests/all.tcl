package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
# tcltest skips files matching l.*.test unless told otherwise, which would leave out lin_ota.test
# and loopgain.test.
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -notfile {} {*}$argv
file mkdir [temporaryDirectory]

# Take the totals as runAllTests hands them to its final cleanupTests, which clears them.
# A test file that died counts as one failure more.
proc keep_totals {args} {
    set ::totals [array get ::tcltest::numTests]
    set ::dead_files [uplevel 1 {
        expr {[info exists testFileFailures] ? [llength $testFileFailures] : 0}
    }]
}
trace add execution ::tcltest::cleanupTests enter keep_totals

set status [runAllTests]

if {[info exists totals]} {
    set passed [dict get $totals Passed]
    set failed [expr {[dict get $totals Failed] + $dead_files}]
} else {
    set passed 0
    set failed 1
}
if {$status && $failed == 0} { set failed 1 }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
