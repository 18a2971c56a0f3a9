#!/usr/bin/env tclsh
# Resistors of an extracted netlist, all of them and those that touch a piece of VDD or VSS.
#
#   tclsh benches/supply_pieces.tcl NETLIST...   (e.g. build/signoff/ref_ota/netlists/*.spice)

namespace eval supply_pieces {
    variable supplies {VDD VSS}
}

proc supply_pieces::fail {message} {
    error "supply_pieces error: $message"
}

# Signoff names a supply piece NET__BASE and one piece of each net NET itself
proc supply_pieces::is_supply {node} {
    variable supplies
    foreach net $supplies {
        if {[string equal -nocase $node $net] || [string match -nocase ${net}__* $node]} { return 1 }
    }
    return 0
}

# Logical lines, with continuation lines joined and comments dropped
proc supply_pieces::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {$cards eq {}} { fail "continuation line before any card: '$line'" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# {total supply} of the resistors in netlist text
proc supply_pieces::count_text {text} {
    set total 0
    set supply 0
    foreach card [cards $text] {
        if {![string match -nocase {r*} $card]} { continue }
        if {[catch {llength $card} words] || $words < 4} {
            fail "unparsed resistor '$card'"
        }
        lassign $card name a b value
        if {![regexp -nocase {^[0-9.]+(e[-+]?[0-9]+)?([a-z]*)$} $value]} {
            fail "resistor $name has no value: '$card'"
        }
        incr total
        if {[is_supply $a] || [is_supply $b]} { incr supply }
    }
    list $total $supply
}

proc supply_pieces::count {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    count_text $text
}

proc supply_pieces::main {paths} {
    if {$paths eq {}} { fail "no netlist given" }
    puts [format "%-16s %9s %7s" cell resistors supply]
    foreach path $paths {
        lassign [count $path] total supply
        puts [format "%-16s %9d %7d" [file rootname [file tail $path]] $total $supply]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {supply_pieces::main $argv} message]} {
        puts $message
        exit 1
    }
}
