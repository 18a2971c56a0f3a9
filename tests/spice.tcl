# Test decks under tests/cases run by ngspice in folders of their own

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Run tests/cases/NAME.sp with $ROOT written in as signoff writes it, and INIT as extra
# .spiceinit lines; returns the exit status and the log.
proc spice::run {name {init {}}} {
    variable root
    set source [file join $root tests cases $name.sp]
    if {![file readable $source]} {
        error "spice: no deck $source"
    }
    set folder [file join $root build runs tests $name[expr {$init eq {} ? {} : {_init}}]]
    file delete -force $folder
    file mkdir $folder
    set channel [open $source]
    set deck [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach line $init { puts $channel $line }
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec timeout 300 ngspice -b run.sp >& run.log} message options]
    cd $here
    if {$code == 0} {
        set status 0
    } elseif {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        error "spice: ngspice did not run for $name: $message"
    }
    set channel [open [file join $folder run.log]]
    set output [read $channel]
    close $channel
    return [dict create status $status output $output]
}

# The value printed as `NAME = number`; a missing or unparsed figure is an error.
proc spice::figure {run name} {
    set found {}
    foreach line [split [dict get $run output] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "spice: $name printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "spice: $name is not a number: $value"
    }
    return $value
}

proc spice::error_line {run prefix} {
    foreach line [split [dict get $run output] \n] {
        if {[string match "$prefix error:*" $line]} { return $line }
    }
    return ""
}
