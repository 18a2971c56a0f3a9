#!/usr/bin/env tclsh
# Static supply drop: the worst piece of VDD and of VSS against its own port, read from the
# operating point that the deck wrote to supply_op.raw (ascii). Prints vss_drop_mv and vdd_drop_mv.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib lucidgmc runs.tcl]

proc fail {message} {
    error "supply_drop error: $message"
}

# Every vector of a one-point ascii raw file, as a dict of lower-case name and value
proc read_raw {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set count -1
    set points -1
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
                if {$line eq "Variables:"} { set section variables }
                if {$line eq "Values:"} { fail "$path has values before variables" }
            }
            variables {
                if {$line eq "Values:"} { set section values; continue }
                if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
                    fail "$path: unparsed variable line '$line'"
                }
                lappend names [string tolower [lindex $line 1]]
            }
            values {
                if {[string trim $line] eq ""} continue
                set value [lindex $line end]
                if {![lucidgmc::runs::finite $value]} {
                    fail "$path: unparsed value line '$line'"
                }
                lappend values $value
            }
        }
    }
    if {$section ne "values"} { fail "$path holds no values" }
    if {$points != 1} { fail "$path holds $points points, one operating point expected" }
    if {$count < 1 || [llength $names] != $count} {
        fail "$path names [llength $names] of $count variables"
    }
    if {[llength $values] != $count} {
        fail "$path holds [llength $values] of $count values"
    }
    set result [dict create]
    foreach name $names value $values { dict set result $name $value }
    return $result
}

# Worst drops in mV and the number of pieces seen
proc drops {vectors} {
    foreach port {vss vdd} {
        if {![dict exists $vectors v($port)]} { fail "no v($port) in the operating point" }
    }
    set ground [dict get $vectors v(vss)]
    set supply [dict get $vectors v(vdd)]
    set vss_drop 0.0
    set vdd_drop 0.0
    set pieces 0
    dict for {name value} $vectors {
        if {[string match {v(*.vss__*)} $name]} {
            incr pieces
            set vss_drop [expr {max($vss_drop, $value - $ground)}]
        } elseif {[string match {v(*.vdd__*)} $name]} {
            incr pieces
            set vdd_drop [expr {max($vdd_drop, $supply - $value)}]
        }
    }
    return [list [expr {1000 * $vss_drop}] [expr {1000 * $vdd_drop}] $pieces]
}

proc extracted {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp {extracted by Magic} $text]
}

proc main {folder} {
    lassign [drops [read_raw [file join $folder supply_op.raw]]] vss_mv vdd_mv pieces
    if {$pieces == 0 && [extracted [file join $folder cells.spice]]} {
        fail "the extracted netlist shows no pieces of VDD or VSS"
    }
    puts [format "vss_drop_mv = %.4g" $vss_mv]
    puts [format "vdd_drop_mv = %.4g" $vdd_mv]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts "supply_drop error: no run folder, give one or set SIGNOFF_DIR"
        exit 1
    }
    if {[catch {main $folder} message]} {
        puts $message
        exit 1
    }
}
