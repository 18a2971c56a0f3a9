# Test decks under tests/cases run by ngspice in folders of their own

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Run tests/cases/NAME.sp with $ROOT set to the project; returns status and output.
proc spice::run {name} {
    variable root
    set source [file join $root tests cases $name.sp]
    if {![file readable $source]} {
        error "spice: no deck $source"
    }
    set folder [file join $root build runs tests $name]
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
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output options]
    cd $here
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "spice: ngspice did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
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
