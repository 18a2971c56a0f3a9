# Tests that fail today, listed in tests/known_misses.txt with their reasons

# A test file may set misses::path before sourcing this file to read another list.
namespace eval misses {
    variable listed [dict create]
    variable path
    if {![info exists path]} {
        set path [file join [file dirname [file normalize [info script]]] known_misses.txt]
    }
}

# the list, a test name and its reason on each line
set channel [open $misses::path]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        close $channel
        error "$misses::path: [lindex [split $line] 0] has no reason"
    }
    if {[dict exists $misses::listed $name]} {
        close $channel
        error "$misses::path: $name is listed twice"
    }
    dict set misses::listed $name $reason
}
close $channel
::tcltest::testConstraint knownMiss 0

# A listed test is still run and its outcome printed, but only a wrong result is counted as
# skipped. A listed test that raises an error fails, because a missing tool or a refused deck is
# no known miss. Once it passes it fails too, so that the list is kept short.
proc check {name description body result} {
    if {![dict exists $misses::listed $name]} {
        uplevel 1 [list test $name $description -body $body -result $result]
        return
    }
    set code [catch {uplevel #0 $body} outcome options]

    # the error as raised, without running the body again
    if {$code ni {0 2}} {
        dict unset options -errorstack
        uplevel 1 [list test $name $description -body [list return -options $options $outcome] \
            -result $result]
        return
    }

    if {$outcome eq $result} {
        uplevel 1 [list test $name $description -body {
            return "passes now, remove it from the list of known misses"
        } -result {}]
        return
    }
    puts "known miss: $name ([dict get $misses::listed $name]) gave: $outcome"
    uplevel 1 [list test $name $description -constraints knownMiss -body $body -result $result]
}
