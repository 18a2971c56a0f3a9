package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes runs charts im3check} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]

set scratch [file join $root build tests im3check]
file delete -force $scratch
file mkdir $scratch
::tcltest::temporaryDirectory $scratch
cd $root

set fixture tests/cases/charts
set fixture_curve [lindex [lucidgmc::charts::load $fixture nfet_01v8_lvt tt] 0]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a run folder whose log holds TEXT
proc log_folder {name text} {
    set folder [file join $::scratch logs $name]
    write_text [file join $folder run.log] $text
    return $folder
}

set good_log "im3_dbc = -50.5\nim3_sign = -1\nim3_angle_deg = 0.2\n"

# prediction

test im3check-predict-1 {a single device gives gm3 A^2 / (8 gm1)} -body {
    lucidgmc::im3check::predict single {gm_id 20 gm2_id 300 gm3_id 1000} 0.01
} -result 0.000625

test im3check-predict-2 {a pair in weak inversion gives the tanh value -A^2 / (16 (n UT)^2)} -body {
    set nut 0.035
    set row [dict create gm_id [expr {1 / $nut}] gm2_id [expr {1 / $nut ** 2}] gm3_id [expr {1 / $nut ** 3}]]
    set expected [expr {-(0.02 ** 2) / (16 * $nut ** 2)}]
    expr {abs([lucidgmc::im3check::predict pair $row 0.02] / $expected - 1) < 1e-12}
} -result 1

test im3check-predict-3 {a pair's gm3 term enters with its sign} -body {
    set up [lucidgmc::im3check::predict pair {gm_id 10 gm2_id 20 gm3_id 50} 0.02]
    set down [lucidgmc::im3check::predict pair {gm_id 10 gm2_id 20 gm3_id -50} 0.02]
    list [format %.6g $up] [format %.6g $down]
} -result {-8.75e-05 -0.0002125}

test im3check-predict-4 {an unknown circuit fails} -body {
    lucidgmc::im3check::predict triple {gm_id 1 gm2_id 1 gm3_id 1} 0.01
} -returnCodes error -result {im3check: unknown circuit 'triple'}

# verdict, with the limit approached from both sides

proc simulated {dbc sign {angle 0.1}} {
    dict create im3_dbc $dbc im3_sign $sign im3_angle_deg $angle
}

set minus50 [expr {pow(10, -50 / 20.0)}]

test im3check-verdict-1 {0.99 dB apart passes on either side} -body {
    list [dict get [lucidgmc::im3check::verdict $minus50 [simulated -50.99 1] 1.0] pass] \
        [dict get [lucidgmc::im3check::verdict $minus50 [simulated -49.01 1] 1.0] pass]
} -result {1 1}

test im3check-verdict-2 {1.01 dB apart fails on either side} -body {
    list [dict get [lucidgmc::im3check::verdict $minus50 [simulated -51.01 1] 1.0] pass] \
        [dict get [lucidgmc::im3check::verdict $minus50 [simulated -48.99 1] 1.0] pass]
} -result {0 0}

test im3check-verdict-3 {a sign that disagrees fails, either way round} -body {
    set first [lucidgmc::im3check::verdict $minus50 [simulated -50 -1] 1.0]
    set second [lucidgmc::im3check::verdict [expr {-$minus50}] [simulated -50 1] 1.0]
    list [dict get $first pass] [dict get $first problems] [dict get $second pass]
} -result {0 {{the simulated sign is -1, the predicted 1}} 0}

test im3check-verdict-4 {a product 31 deg off the tones' axis fails and 29 deg passes} -body {
    list [dict get [lucidgmc::im3check::verdict $minus50 [simulated -50 1 31] 1.0] pass] \
        [dict get [lucidgmc::im3check::verdict $minus50 [simulated -50 1 29] 1.0] pass]
} -result {0 1}

test im3check-verdict-5 {a zero prediction has no level and fails} -body {
    lucidgmc::im3check::verdict 0 [simulated -50 1] 1.0
} -returnCodes error -result {im3check: a zero IM3 ratio has no level in dB}

# log

test im3check-log-1 {a clean log gives its three figures} -body {
    lucidgmc::im3check::collect [log_folder good $good_log]
} -result {im3_dbc -50.5 im3_sign -1 im3_angle_deg 0.2}

test im3check-log-2 {a missing sign fails} -body {
    lucidgmc::im3check::collect [log_folder no_sign "im3_dbc = -50.5\nim3_angle_deg = 0.2\n"]
} -returnCodes error -match glob -result {im3check: im3_sign printed 0 times in *}

test im3check-log-3 {a figure printed twice fails} -body {
    lucidgmc::im3check::collect [log_folder twice "$good_log$good_log"]
} -returnCodes error -match glob -result {im3check: im3_dbc printed 2 times in *}

test im3check-log-4 {a figure that is not a number fails} -body {
    lucidgmc::im3check::collect [log_folder garbled [string map {-50.5 nan5} $good_log]]
} -returnCodes error -match glob -result {im3check: im3_dbc is not a number in *: 'nan5'}

test im3check-log-8 {a figure of nan or inf fails} -body {
    lmap value {nan -nan inf -inf} {
        set folder [log_folder not_finite [string map [list -50.5 $value] $good_log]]
        list [catch {lucidgmc::im3check::collect $folder} message] $message
    }
} -match glob -result {{1 {*im3_dbc is not a number*'nan'}} {1 {*'-nan'}} {1 {*'inf'}} {1 {*'-inf'}}}

test im3check-log-5 {a sign of zero fails} -body {
    lucidgmc::im3check::collect [log_folder zero_sign [string map {"sign = -1" "sign = 0"} $good_log]]
} -returnCodes error -result {im3check: im3_sign is 0, not 1 or -1}

test im3check-log-6 {a two-tone error fails with its line} -body {
    lucidgmc::im3check::collect [log_folder refused "twotone error: the transform has 1025 bins\n"]
} -returnCodes error -result {im3check: twotone error: the transform has 1025 bins}

test im3check-log-7 {a folder without a log fails} -body {
    file mkdir [file join $scratch logs empty]
    lucidgmc::im3check::collect [file join $scratch logs empty]
} -returnCodes error -match glob -result {im3check: no log in *}

# bias

test im3check-bias-1 {offsets of either sign land on their side of the crossing} -body {
    list [dict get [lucidgmc::im3check::bias $fixture_curve -0.15] vgs] \
        [dict get [lucidgmc::im3check::bias $fixture_curve 0.15] vgs] \
        [dict get [lucidgmc::im3check::bias $fixture_curve 0.001] vgs]
} -result {0.5 0.8 0.65}

test im3check-bias-2 {an offset that rounds across the crossing fails} -body {
    lucidgmc::im3check::bias $fixture_curve -0.001
} -returnCodes error -match glob -result {im3check: offset -0.001 leaves vgs 0.65 on the wrong side of 0.634734}

test im3check-bias-3 {a curve without a crossing fails} -body {
    lucidgmc::im3check::bias [dict replace $fixture_curve gm3_zero_vgs none] 0.15
} -returnCodes error -result {im3check: the curve at l 5e-07 has no gm3 zero crossing}

# check files

proc checks_file {name text} {
    write_text [file join $::scratch checks $name.tcl] $text
}

set one_check {{device nfet_01v8_lvt corner tt l 0.5 vds 0.9 vsb 0 circuit single offset -0.15 amp 0.01}}

test im3check-file-1 {the committed checks read} -body {
    llength [dict get [lucidgmc::im3check::read_checks specs/im3_checks.tcl] checks]
} -result 12

test im3check-file-2 {a missing check file fails} -body {
    lucidgmc::im3check::read_checks specs/absent.tcl
} -returnCodes error -result {im3check: cannot read specs/absent.tcl}

test im3check-file-3 {a check without its amplitude fails} -body {
    lucidgmc::im3check::read_checks [checks_file no_amp \
        "set kit sky130A\nset checks {[string map {" amp 0.01" ""} $one_check]}\n"]
} -returnCodes error -match glob -result {*has no amp}

test im3check-file-4 {an unknown circuit fails} -body {
    lucidgmc::im3check::read_checks [checks_file circuit \
        "set kit sky130A\nset checks {[string map {single triple} $one_check]}\n"]
} -returnCodes error -match glob -result {*circuit of * is not one of single pair}

test im3check-file-5 {an unknown device fails} -body {
    lucidgmc::im3check::read_checks [checks_file device \
        "set kit sky130A\nset checks {[string map {nfet_01v8_lvt nfet_99} $one_check]}\n"]
} -returnCodes error -match glob -result {charts: unknown device 'nfet_99'*}

test im3check-file-6 {the kit nokit fails} -body {
    lucidgmc::im3check::read_checks [checks_file nokit "set kit nokit\nset checks {$one_check}\n"]
} -returnCodes error -match glob -result {charts: no kit 'nokit' under *}

test im3check-file-7 {a file without a kit fails} -body {
    lucidgmc::im3check::read_checks [checks_file no_kit "set checks {$one_check}\n"]
} -returnCodes error -match glob -result {*sets no variable 'kit'}

# The committed checks against ngspice: single devices and pairs of each kind, one bias on each
# side of the gm3 zero crossing, within 1 dB and of the same sign.
set results [lucidgmc::im3check::run charts specs/im3_checks.tcl 0]
puts [lucidgmc::im3check::report $results]

foreach result $results {
    set check [dict get $result check]
    set name "im3check-sim-[dict get $check device]-[dict get $check circuit]-[dict get $result row vgs]"
    set outcome [expr {[dict get $result verdict pass] ? "ok" : [dict get $result verdict problems]}]
    check $name "[dict get $check circuit] [dict get $check device] at vgs [dict get $result row vgs]\
        within 1 dB of the charts, with their sign" [list lindex $outcome] ok
}

test im3check-sim-sides {each device has a check on both sides of its crossing, single and pair} -body {
    set sides [dict create]
    foreach result $results {
        set check [dict get $result check]
        set side [expr {[dict get $result row vgs] < [dict get $result crossing] ? "below" : "above"}]
        dict lappend sides [dict get $check device] "[dict get $check circuit] $side"
    }
    set missing {}
    dict for {device found} $sides {
        foreach wanted {"single below" "single above" "pair below" "pair above"} {
            if {$wanted ni $found} { lappend missing "$device $wanted" }
        }
    }
    list [dict size $sides] $missing
} -result {3 {}}

# A pair at 100 mV per tone, where the fifth-order terms that the charts leave out come to 1 dB
set large [lucidgmc::im3check::run charts $fixture/im3_large.tcl 0]
puts [lucidgmc::im3check::report $large]
set verdict [dict get [lindex $large 0] verdict]
check im3check-large-1 {the lvt pair above its crossing at 100 mV per tone within 1 dB} \
    [list lindex [expr {[dict get $verdict pass] ? "ok" : [dict get $verdict problems]}]] ok

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
