package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches supply_pieces.tcl]
set cases [file join $root tests cases]

test supply-pieces-count {six resistors, three on VDD or VSS, the case of the name aside} -body {
    supply_pieces::count [file join $cases supply_pieces.sp]
} -result {6 3}

test supply-pieces-near-names {VSSX and its pieces are not supply pieces} -body {
    list [supply_pieces::is_supply VSSX__a_5_5n1] [supply_pieces::is_supply VSSX] \
        [supply_pieces::is_supply VSS] [supply_pieces::is_supply vdd__w_0_80#]
} -result {0 0 1 1}

test supply-pieces-garbled {a resistor without its value is refused} -body {
    supply_pieces::count [file join $cases supply_pieces_garbled.sp]
} -returnCodes error -result {supply_pieces error: unparsed resistor 'Rw3 OUT__a_40_50n1 OUT'}

test supply-pieces-no-value {a resistor whose value is a node name is refused} -body {
    supply_pieces::count_text "Rw0 VSS VSS__a_1_1n1 VDD\n"
} -returnCodes error -match glob -result {*Rw0 has no value*}

cleanupTests
