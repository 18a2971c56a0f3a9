# Test decks under tests/cases run by ngspice in folders of their own

namespace eval spice {
    namespace export near
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $spice::root lib lucidgmc runs.tcl]

# Run tests/cases/NAME.sp with $ROOT written in as signoff writes it ($PDK_ROOT too, and $CELLS as
# the folder of netlists, build/cells unless CELLS names another), and INIT as extra .spiceinit
# lines; returns the exit status and the log.
proc spice::run {name {init {}} {cells {}}} {
    variable root
    set source [file join $root tests cases $name.sp]
    if {![file readable $source]} {
        error "spice: no deck $source"
    }
    set folder [file join $root build runs tests $name[expr {$init eq {} ? {} : {_init}}]]
    if {$cells eq {}} {
        set cells [file join $root build cells]
    } else {
        append folder _[file tail $cells]
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open $source]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [string map [list {$ROOT} $root {$PDK_ROOT} $pdk_root {$CELLS} $cells] [read $channel]]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach line $init { puts $channel $line }
    close $channel

    set status [lucidgmc::runs::run_here $folder 300]
    if {![string is integer -strict $status]} {
        error "spice: ngspice did not run for $name: $status"
    }
    set channel [open [file join $folder run.log]]
    set output [read $channel]
    close $channel
    return [dict create status $status output $output]
}

# every "name = value" line of a log, as a dict of name and the values printed under it
proc spice::figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# The value printed once as `NAME = number`; a missing, repeated or unparsed figure is an error.
proc spice::figure {run name} {
    set found [figures [dict get $run output]]
    if {![dict exists $found $name]} { error "spice: no $name in the log" }
    set values [dict get $found $name]
    if {[llength $values] != 1} { error "spice: $name printed [llength $values] times" }
    set value [lindex $values 0]
    if {![lucidgmc::runs::finite $value]} { error "spice: $name is not a number: '$value'" }
    return $value
}

proc spice::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return [format "%.4f is not within %g of %.4f" $value $tolerance $expected]
}

proc spice::error_line {run prefix} {
    foreach line [split [dict get $run output] \n] {
        if {[string match "$prefix error:*" $line]} { return $line }
    }
    return ""
}
