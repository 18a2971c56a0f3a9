package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# CHECKS run in a tclsh of their own through tests/known_misses.tcl, with LIST as the text of its
# list file (or no list file at all). The files go through makeFile, so cleanupTests removes them.
proc helper_run {name list checks} {
    global root
    if {$list eq "none"} {
        set list_path [file join [temporaryDirectory] $name.txt]
    } else {
        set list_path [makeFile $list $name.txt]
    }
    set script [makeFile [join [list \
        {package require tcltest 2} \
        {namespace import ::tcltest::*} \
        [list namespace eval misses [list variable path $list_path]] \
        [list source [file join $root tests known_misses.tcl]] \
        $checks \
        cleanupTests] \n] $name.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    set counts {}
    regexp -line "^$name.tcl:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)" $output -> \
        total passed skipped failed
    if {[info exists total]} {
        set counts [list $total $passed $skipped $failed]
    }
    return [dict create status $status counts $counts output $output]
}

# counts are total, passed, skipped and failed

test known-miss-wrong {a listed case that returns a wrong result is skipped as a known miss} -body {
    set run [helper_run misses_wrong "misses-wrong the sum runs one high\n" {
        check misses-wrong {a sum} {expr {1 + 1}} 3
    }]
    list [dict get $run counts] [regexp -line {^known miss: misses-wrong \(.*\) gave: 2$} [dict get $run output]]
} -result {{1 0 1 0} 1}

test known-miss-error {a listed case that raises an error fails, a refused deck or a missing tool alike} -body {
    set run [helper_run misses_error "misses-refused the sum runs one high\nmisses-tool the sum runs one high\n" {
        check misses-refused {a refused deck} {error "twotone error: the transform has 1025 bins"} 2
        check misses-tool {a missing tool} {exec nokit -b run.sp} 2
    }]
    list [dict get $run counts] [regexp {known miss} [dict get $run output]]
} -result {{2 0 0 2} 0}

test known-miss-passes {a listed case that passes fails} -body {
    set run [helper_run misses_passes "misses-passes the sum runs one high\n" {
        check misses-passes {a sum} {expr {1 + 1}} 2
    }]
    list [dict get $run counts] [string match "*passes now, remove it from*" [dict get $run output]]
} -result {{1 0 0 1} 1}

test known-miss-unlisted {an unlisted case is an ordinary test} -body {
    set run [helper_run misses_unlisted "misses-other the sum runs one high\n" {
        check misses-right {a sum} {expr {1 + 1}} 2
        check misses-off {a sum} {expr {1 + 1}} 3
    }]
    dict get $run counts
} -result {2 1 0 1}

test known-miss-reason {the reason prints as it is written in the list} -body {
    set reason {at 50 mV the "best" k2 lies below the null, so {k2} is off; the search finds it}
    set run [helper_run misses_reason "misses-reason   $reason\n" {
        check misses-reason {a sum} {expr {1 + 1}} 3
    }]
    list [dict get $run counts] \
        [expr {[string first "known miss: misses-reason ($reason) gave: 2\n" [dict get $run output]] >= 0}]
} -result {{1 0 1 0} 1}

test known-miss-no-list {a missing list file fails} -body {
    set run [helper_run misses_no_list none {
        check misses-right {a sum} {expr {1 + 1}} 2
    }]
    list [dict get $run status] [dict get $run counts] [string match "*couldn't open*" [dict get $run output]]
} -result {1 {} 1}

test known-miss-no-reason {a listed test without its reason fails} -body {
    set run [helper_run misses_no_reason "misses-bare\n" {
        check misses-bare {a sum} {expr {1 + 1}} 3
    }]
    list [dict get $run status] [dict get $run counts] [string match "*misses-bare has no reason*" [dict get $run output]]
} -result {1 {} 1}

test known-miss-twice {a test listed twice fails} -body {
    set run [helper_run misses_twice "misses-twice one reason\nmisses-twice another reason\n" {
        check misses-twice {a sum} {expr {1 + 1}} 3
    }]
    list [dict get $run status] [dict get $run counts] [string match "*misses-twice is listed twice*" [dict get $run output]]
} -result {1 {} 1}

cleanupTests
