package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
source [file join $root benches supply_drop.tcl]

set scratch [file join $root build tests supply_drop]
file mkdir $scratch

# one-point ascii raw text from name and value pairs
proc raw_text {pairs {points 1}} {
    set lines [list "Title: supply test" "Plotname: Operating Point" "Flags: real"]
    lappend lines "No. Variables: [expr {[llength $pairs] / 2}]" "No. Points: $points" "Variables:"
    set index 0
    foreach {name value} $pairs {
        lappend lines "\t$index\t$name\tvoltage"
        incr index
    }
    lappend lines "Values:"
    set prefix " 0"
    foreach {name value} $pairs {
        lappend lines "$prefix\t$value"
        set prefix ""
    }
    return [join $lines \n]\n
}

proc folder_with {name raw {cells ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder supply_op.raw] w]
    puts -nonewline $channel $raw
    close $channel
    if {$cells ne ""} {
        set channel [open [file join $folder cells.spice] w]
        puts $channel $cells
        close $channel
    }
    return $folder
}

proc drops_of {name pairs} {
    drops [read_raw [file join [folder_with $name [raw_text $pairs]] supply_op.raw]]
}

namespace import spice::near

# against a hand calculation
test supply-known {pieces of 2, 3, 4 and 5.1 mV at 1 mA give 3 and 5.1 mV} -body {
    set run [spice::run supply_drop_known]
    set folder [file join $root build runs tests supply_drop_known]
    lassign [drops [read_raw [file join $folder supply_op.raw]]] vss vdd pieces
    list [dict get $run status] [near $vss 5.1 1e-6] [near $vdd 3.0 1e-6] $pieces
} -result {0 ok ok 4}

test supply-first-layout {the first ref_ota layout shows 25 mV on VSS, over the 5 mV row} -body {
    lassign [drops [read_raw [file join $root tests cases supply first_layout_tt.raw]]] vss vdd pieces
    list [near $vss 25.36 0.01] [near $vdd 19.03 0.01] [expr {$vss > 5}] $pieces
} -result {ok ok 1 316}

# worst piece in both orders
test supply-order-vss-rising {the larger VSS piece is picked when it comes last} -body {
    lindex [drops_of rising {v(vdd) 1.8 v(vss) 0 v(x.vss__a) 0.001 v(x.vss__b) 0.003}] 0
} -result 3.0

test supply-order-vss-falling {the larger VSS piece is picked when it comes first} -body {
    lindex [drops_of falling {v(vdd) 1.8 v(vss) 0 v(x.vss__b) 0.003 v(x.vss__a) 0.001}] 0
} -result 3.0

test supply-order-vdd {the lowest VDD piece is picked in both orders} -body {
    set first [lindex [drops_of vdd_a {v(vdd) 1.8 v(vss) 0 v(x.vdd__a) 1.799 v(x.vdd__b) 1.797}] 1]
    set second [lindex [drops_of vdd_b {v(vdd) 1.8 v(vss) 0 v(x.vdd__b) 1.797 v(x.vdd__a) 1.799}] 1]
    list [near $first 3.0 1e-9] [near $second 3.0 1e-9]
} -result {ok ok}

test supply-other-nets {pieces of other nets are not supply pieces} -body {
    drops_of other {v(vdd) 1.8 v(vss) 0 v(x.vssx) 0.5 v(x.out__a) 0.9 v(x.vdd__a) 1.8}
} -result {0.0 0.0 1}

# input that must fail
test supply-missing {a missing raw file fails} -body {
    main [file join $scratch absent]
} -returnCodes error -match glob -result {supply_drop error: cannot read *}

test supply-garbled-value {a value that is no number fails} -body {
    set text [string map {0.003 nan-ish} [raw_text {v(vdd) 1.8 v(vss) 0 v(x.vss__a) 0.003}]]
    read_raw [file join [folder_with garbled $text] supply_op.raw]
} -returnCodes error -match glob -result {*unparsed value line*}

test supply-not-finite {a value of nan or inf fails} -body {
    lmap value {nan -nan inf -inf} {
        set text [string map [list 0.003 $value] [raw_text {v(vdd) 1.8 v(vss) 0 v(x.vss__a) 0.003}]]
        list [catch {read_raw [file join [folder_with not_finite $text] supply_op.raw]} message] \
            [string match "*unparsed value line*$value*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test supply-truncated {fewer values than variables fails} -body {
    set text [raw_text {v(vdd) 1.8 v(vss) 0 v(x.vss__a) 0.003}]
    set text [string range $text 0 [string last "\t0.003" $text]]
    read_raw [file join [folder_with truncated $text] supply_op.raw]
} -returnCodes error -match glob -result {*holds 2 of 3 values}

test supply-two-points {a raw file of two points is no operating point} -body {
    read_raw [file join [folder_with sweep [raw_text {v(vdd) 1.8 v(vss) 0} 2]] supply_op.raw]
} -returnCodes error -match glob -result {*holds 2 points*}

test supply-no-port {an operating point without v(vss) fails} -body {
    drops_of no_port {v(vdd) 1.8 v(x.vss__a) 0.003}
} -returnCodes error -match glob -result {*no v(vss)*}

test supply-extracted-without-pieces {an extracted netlist with no supply pieces fails} -body {
    main [folder_with flat [raw_text {v(vdd) 1.8 v(vss) 0}] "* ref_ota, extracted by Magic"]
} -returnCodes error -match glob -result {*shows no pieces*}

test supply-schematic {a schematic has no pieces and reports no drop} -body {
    main [folder_with schematic [raw_text {v(vdd) 1.8 v(vss) 0}] "* ref_ota"]
} -output "vss_drop_mv = 0\nvdd_drop_mv = 0\n"

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
