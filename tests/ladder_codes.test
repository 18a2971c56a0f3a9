package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ladder_codes.tcl]

set scratch [file join $root build tests ladder_codes]
file delete -force $scratch
file mkdir $scratch

set limits [dict create rc_bits 2 rc_middle 1 rc_nominal_ohm 200 bal_bits 2 bal_k2_first 0.40 \
    bal_k2_last 0.43 balance_step_most 0.01 rc_lsb 0.03]

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc share_log {shares} {
    set lines {}
    set code 0
    foreach share $shares {
        lappend lines "bal_${code}_share = $share"
        incr code
    }
    return [join $lines \n]
}

# The bench's deck on ideal stand-ins of the cells, run in a folder of its own
proc run_ideal {mode cells} {
    set folder [file join $::scratch $mode]
    file delete -force $folder
    file mkdir $folder
    set header [write_text header.spice ".param vdd=1.8\n"]
    set netlist [write_text $mode.spice $cells]
    set deck [ladder_codes::deck $mode $header $netlist $netlist $::limits 10e6]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set status [lucidgmc::runs::run_here $folder 60]
    if {[set trouble [lucidgmc::runs::problem $folder $status]] ne ""} { error $trouble }
    return [lucidgmc::runs::log $folder]
}

# Two-bit ladders of ideal parts: Rc bit k is 100 * 2^k Ohm under a 1 Ohm switch, behind 1 pF.
# The switches are conductances that follow their gate, because ngspice's own switch stays
# open in an AC analysis.
set ideal_rc {
.subckt rc_ladder t VSS rc0 rc1
C1 t top 1p
R1 top b1 200
B1 top b1 I = v(top, b1) * (v(rc1, VSS) > 0.9 ? 1 : 0)
R0 b1 VSS 100
B0 b1 VSS I = v(b1, VSS) * (v(rc0, VSS) > 0.9 ? 1 : 0)
.ends rc_ladder
}

# divider 3k over 2k on the P side; balance branch k of 10k / 2^k to IN through 1 mOhm when high,
# else to VCM
set ideal_balance {
.subckt lin_net INP INN VCM VSS tp tn mp mn xp xn ap an
RT INP ap 3k
RB ap VCM 2k
RTN INN an 3k
RBN an VCM 2k
RP tp VCM 1k
RM mp VCM 1k
RX xp VCM 1k
RMN mn VCM 1k
RXN xn VCM 1k
RTT tn VCM 1k
.ends lin_net
.subckt bal_ladder a IN VCM VDD VSS bal0 bal1
R0 a s0 10k
BI0 s0 IN I = v(s0, IN) * (v(bal0, VSS) > 0.9 ? 1e3 : 0)
BV0 s0 VCM I = v(s0, VCM) * (v(bal0, VSS) > 0.9 ? 0 : 1e3)
R1 a s1 5k
BI1 s1 IN I = v(s1, IN) * (v(bal1, VSS) > 0.9 ? 1e3 : 0)
BV1 s1 VCM I = v(s1, VCM) * (v(bal1, VSS) > 0.9 ? 0 : 1e3)
.ends bal_ladder
}

test ladder-gates {code bits come bit 0 first, high on VDD} -body {
    list [ladder_codes::gates 0 2] [ladder_codes::gates 1 2] [ladder_codes::gates 2 2] [ladder_codes::gates 5 3]
} -result {{VSS VSS} {VDD VSS} {VSS VDD} {VDD VSS VDD}}

test ladder-rc-hand {the Rc figure at every code is the hand sum of the bits left open} -body {
    set log [run_ideal rc $ideal_rc]
    set ohms [ladder_codes::series $log rc ohm 4]
    set hand [list 300.0 [expr {200 + 100.0 / 101}] [expr {200.0 / 201 + 100}] [expr {200.0 / 201 + 100.0 / 101}]]
    lmap value $ohms expected $hand { expr {abs($value / $expected - 1) < 1e-4} }
} -result {1 1 1 1}

test ladder-balance-hand {the aux gate's share at every code is the hand divider with the branches high to IN} -body {
    set log [run_ideal balance $ideal_balance]
    set shares [ladder_codes::series $log bal share 4]
    set gt [expr {1 / 3e3}]
    set gb [expr {1 / 2e3}]
    set g0 [expr {1 / 10e3}]
    set g1 [expr {1 / 5e3}]
    set all [expr {$gt + $gb + $g0 + $g1}]
    set hand [list [expr {$gt / $all}] [expr {($gt + $g0) / $all}] [expr {($gt + $g1) / $all}] [expr {($gt + $g0 + $g1) / $all}]]
    lmap value $shares expected $hand { expr {abs($value / $expected - 1) < 1e-4} }
} -result {1 1 1 1}

test ladder-steps-both-orders {the least and the largest step are found whichever comes first} -body {
    lmap values {{100 101 103 104} {100 100.5 103 104}} {
        lmap pair [ladder_codes::steps $values 1] { format "%.3f %d" {*}$pair }
    }
} -result {{{0.971 3} {1.980 2}} {{0.500 1} {2.488 2}}}

test ladder-steps-sense {a step against the ladder's sense is negative, in the nominal's percent for Rc} -body {
    lmap pair [ladder_codes::steps {300 200 210 100} -1 200] { format "%.1f %d" {*}$pair }
} -result {{-5.0 2} {55.0 3}}

test ladder-balance-figures {the ends against the sizes file's k2, and the least and largest steps} -body {
    set figures [ladder_codes::balance_figures [share_log {0.404 0.41 0.4141 0.43}] $limits]
    list [format %.2f [dict get $figures bal_first_error_pct]] [format %.2f [dict get $figures bal_end_error_pct]] \
        [format %.3f [dict get $figures bal_step_least_pct]] [dict get $figures bal_step_least_code] \
        [format %.2f [dict get $figures bal_step_most_pct]] [dict get $figures bal_step_most_code] \
        [dict get $figures bal_step_limit_pct]
} -result {1.00 1.00 1.000 2 3.84 3 1.0}

test ladder-balance-past {a step just past the 1 % of the spec reads as over it, one just under as under} -body {
    set figures [ladder_codes::balance_figures [share_log {0.40 0.40396 0.40804 0.43}] $limits]
    set steps [ladder_codes::steps {0.40 0.40396 0.40804} 1]
    list [format %.2f [lindex $steps 0 0]] [format %.2f [lindex $steps 1 0]] \
        [expr {[lindex $steps 1 0] > [dict get $figures bal_step_limit_pct]}] \
        [expr {[lindex $steps 0 0] < [dict get $figures bal_step_limit_pct]}]
} -result {0.99 1.01 1 1}

test ladder-rc-figures {the middle code against the nominal and the steps in its percent} -body {
    set log "rc_0_ohm = 300\nrc_1_ohm = 206\nrc_2_ohm = 101\nrc_3_ohm = 2\n"
    set figures [ladder_codes::rc_figures $log $limits]
    list [format %.1f [dict get $figures rc_middle_error_pct]] [format %.1f [dict get $figures rc_step_least_pct]] \
        [dict get $figures rc_step_least_code] [format %.1f [dict get $figures rc_step_most_pct]] \
        [dict get $figures rc_step_most_code] [dict get $figures rc_lsb_pct]
} -result {3.0 47.0 1 52.5 2 3.0}

test ladder-series-missing {a code that the log lacks fails} -body {
    ladder_codes::series [share_log {0.40 0.41 0.42}] bal share 4
} -returnCodes error -result {ladders: bal_3_share printed 0 times}

test ladder-series-repeated {a code printed twice fails} -body {
    ladder_codes::series "[share_log {0.40 0.41}]\nbal_1_share = 0.41" bal share 2
} -returnCodes error -result {ladders: bal_1_share printed 2 times}

test ladder-series-garbled {a value that is no positive number fails} -body {
    list [catch {ladder_codes::series [share_log {0.40 nan}] bal share 2} one] $one \
        [catch {ladder_codes::series [share_log {0.40 -0.1}] bal share 2} two] $two
} -result {1 {ladders: bal_1_share is not a positive number: 'nan'} 1 {ladders: bal_1_share is not a positive number: '-0.1'}}

test ladder-steps-one-code {a ladder of one code has no step and fails} -body {
    ladder_codes::steps {0.4} 1
} -returnCodes error -result {ladders: fewer than two codes}

test ladder-limits {the committed sizes file and spec give every limit} -body {
    set found [ladder_codes::limits $root]
    list [dict get $found rc_bits] [dict get $found bal_bits] [dict get $found balance_step_most] [dict get $found rc_lsb]
} -result {6 4 0.01 0.03}

test ladder-mode {a mode other than balance or rc fails} -body {
    ladder_codes::main {nokit}
} -returnCodes error -result {usage: tclsh benches/ladder_codes.tcl balance|rc}

test ladder-environment {a run without signoff's header fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        ladder_codes::main {balance}
    } finally {
        array set ::env $saved
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

cleanupTests
