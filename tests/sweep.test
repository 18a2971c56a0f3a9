package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
source [file join $root benches sweep.tcl]

set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch
::tcltest::temporaryDirectory $scratch

# a log that prints every figure once
set good_log ""
foreach {name value} {im3_dbc -88.39 ref_im3_dbc -49.75 floor_dbc -139.2 ref_floor_dbc -154.9
        drive_floor_dbc -160.1 im3_later_dbc -88.39 ref_im3_later_dbc -49.75} {
    append good_log "$name = $value\n"
}

proc point {vpp im3 ref} {
    dict create sweep amplitude value $vpp vpp $vpp low 10 high 11 im3 $im3 ref_im3 $ref \
        improvement [expr {$ref - $im3}]
}

proc goal_of {figure} {
    foreach goal $sweep::goals {
        if {[dict get $goal figure] eq $figure} { return $goal }
    }
    error "no goal on $figure"
}

set improvement [goal_of improvement]
set im3 [goal_of im3]

# reader

test figures-read {every figure read once, other lines left alone} -body {
    set log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nim3_b7_r13 = x\n$good_log"
    set found [sweep::figures $log]
    list [dict get $found im3_dbc] [dict get $found ref_im3_later_dbc] [dict size $found]
} -result {-88.39 -49.75 7}

test figures-missing {a run that printed no ref_ota IM3 fails} -body {
    sweep::figures [string map {"ref_im3_dbc = -49.75\n" ""} $good_log]
} -returnCodes error -result {the run printed no ref_im3_dbc}

test figures-twice {a figure printed twice fails} -body {
    sweep::figures "${good_log}im3_dbc = -80\n"
} -returnCodes error -result {figure im3_dbc is printed twice}

test figures-garbled {a line of ours that is not "name = number" fails} -body {
    lmap line {"im3_dbc = -88.4 dBc" "im3_dbc =" "im3_dbc=-88.4" "  im3_dbc = -88.4"} {
        list [catch {sweep::figures [string map [list "im3_dbc = -88.39" $line] $good_log]} message] \
            [string match "garbled line*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test figures-not-a-number {a figure that is no number fails} -body {
    sweep::figures [string map {"ref_im3_dbc = -49.75" "ref_im3_dbc = -49.7.5"} $good_log]
} -returnCodes error -result {figure ref_im3_dbc is not a number: '-49.7.5'}

foreach value {nan -nan NaN inf -inf Infinity 1e500} {
    test figures-$value "an IM3 of $value fails" -body {
        sweep::figures [string map [list "im3_dbc = -88.39" "im3_dbc = $value"] $good_log]
    } -returnCodes error -result "figure im3_dbc is not a number: '$value'"
}

test settled-limit {a change of 0.04 dB between the windows passes, 0.06 dB fails, for either cell} -body {
    set found [sweep::figures $good_log]
    list [catch {sweep::settled [dict replace $found im3_later_dbc -88.35]}] \
        [catch {sweep::settled [dict replace $found im3_later_dbc -88.33]} lin] $lin \
        [catch {sweep::settled [dict replace $found ref_im3_later_dbc -49.81]} ref] $ref
} -result {0 1 {lin_ota has not settled: its IM3 moves by 0.060 dB a microsecond later}\
    1 {ref_ota has not settled: its IM3 moves by 0.060 dB a microsecond later}}

test result-improvement {the improvement is ref_ota's IM3 minus lin_ota's} -body {
    set result [sweep::result [lindex [sweep::plan] 2] [sweep::figures $good_log]]
    list [dict get $result sweep] [dict get $result value] [format %.2f [dict get $result improvement]]
} -result {amplitude 0.2 38.64}

# goals

test goal-least-improvement {the least improvement is picked whatever the order} -body {
    set points [list [point 0.1 -90 -60] [point 0.2 -60 -48] [point 0.3 -70 -42]]
    list [sweep::goal $improvement $points {0.1 0.2 0.3}] \
        [sweep::goal $improvement [lreverse $points] {0.1 0.2 0.3}]
} -result {{met 1 value 12 at 0.2} {met 1 value 12 at 0.2}}

test goal-highest-im3 {the highest IM3 is picked whatever the order} -body {
    set points [list [point 0.1 -80 -60] [point 0.2 -88 -50] [point 0.3 -61 -42]]
    list [sweep::goal $im3 $points {0.1 0.2 0.3}] [sweep::goal $im3 [lreverse $points] {0.1 0.2 0.3}]
} -result {{met 1 value -61 at 0.3} {met 1 value -61 at 0.3}}

test goal-improvement-limit {an improvement of 9.99 dB misses the goal, 10.0 dB meets it} -body {
    list [dict get [sweep::goal $improvement [list [point 0.1 -80 -60] [point 0.4 -47.99 -38]] {0.1 0.4}] met] \
        [dict get [sweep::goal $improvement [list [point 0.1 -80 -60] [point 0.4 -48 -38]] {0.1 0.4}] met]
} -result {0 1}

test goal-im3-limit {an IM3 of -57.99 dBc misses the goal, -58.0 dBc meets it} -body {
    list [dict get [sweep::goal $im3 [list [point 0.1 -80 -60] [point 0.3 -57.99 -42]] {0.1 0.3}] met] \
        [dict get [sweep::goal $im3 [list [point 0.1 -80 -60] [point 0.3 -58.0 -42]] {0.1 0.3}] met]
} -result {0 1}

test goal-range {points past the goal's last amplitude and frequency points do not count} -body {
    set points [list [point 0.3 -70 -42] [point 0.35 -40 -39] \
        [dict replace [point 0.2 -40 -49] sweep frequency value 29]]
    sweep::goal $im3 $points {0.3 0.35}
} -result {met 1 value -70 at 0.3}

test goal-missing-point {an amplitude of the plan missing from the results fails} -body {
    sweep::goal $im3 [list [point 0.1 -80 -60] [point 0.3 -70 -42]] {0.1 0.15 0.3 0.4}
} -returnCodes error -result {the sweep has no point at 0.15 Vpp}

test goal-point-twice {an amplitude measured twice fails} -body {
    sweep::goal $im3 [list [point 0.1 -80 -60] [point 0.1 -81 -60]] {0.1}
} -returnCodes error -result {the sweep has 2 points at 0.1 Vpp}

test goal-line {the goal line names the worst point} -body {
    list [sweep::goal_line $improvement {met 0 value 9.99 at 0.4}] \
        [sweep::goal_line $im3 {met 1 value -68.73 at 0.3}]
} -result {{goal: improvement over ref_ota at least 10 dB up to 0.4 Vpp: missed, least 9.99 dB at 0.40 Vpp}\
    {goal: lin_ota IM3 at most -58 dBc up to 0.3 Vpp: met, highest -68.73 dBc at 0.30 Vpp}}

# plan, bins and deck

test plan-points {ten amplitudes at 10 and 11 MHz and six tone pairs at 0.2 Vpp, each in a folder of its own} -body {
    set points [sweep::plan]
    set names [lmap point $points { dict get $point name }]
    list [llength $points] [llength [lsort -unique $names]] \
        [lmap point $points { expr {[dict get $point sweep] eq "amplitude" ? [dict get $point vpp] : [dict get $point low]} }]
} -result {16 16 {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 2 5 10 15 20 29}}

test floor-bins-default {10 and 11 MHz give twotone.ctl's own floor bins} -body {
    sweep::floor_bins 10 11
} -result {5 6 15 16}

test floor-bins-pairs {every pair's floor bins} -body {
    lmap pair $sweep::pairs { sweep::floor_bins {*}$pair }
} -result {{22 23 24 25} {1 10 11 12} {5 6 15 16} {10 11 20 21} {15 16 25 26} {24 25 34 35}}

test floor-bins-products {a 7th-order product is seen, a 9th-order one is not} -body {
    list [sweep::odd_product 10 11 7 9] [sweep::odd_product 10 11 6 9] [sweep::odd_product 10 11 20 9]
} -result {1 0 0}

test deck-point {the deck of a point holds its tones, codes and bins and no placeholder} -body {
    set point [lindex [sweep::plan] 4]
    set deck [sweep::deck $point 7 13 {bal_bits 4 rc_bits 6}]
    set lines [split $deck \n]
    list [string match "* Swing sweep point*" [lindex $lines 0]] \
        [regexp -line {^\.lib ".*sky130\.lib\.spice" tt$} $deck] \
        [regexp -line {^\.param tone_peak=0\.075 tone_low=1e\+07 tone_high=1\.1e\+07$} $deck] \
        [regexp -line {^let lin_bal = 7$} $deck] [regexp -line {^let lin_rc = 13$} $deck] \
        [regexp -line {^set sweep_floor_bins = \( 5 6 15 16 \)$} $deck] \
        [regexp {\$POINT|\$ROOT} $deck]
} -result {1 1 1 1 1 1 0}

test deck-frequency {a frequency point moves the tones and the bins} -body {
    set deck [sweep::deck [lindex [sweep::plan] end] 7 13 {bal_bits 4 rc_bits 6}]
    list [regexp -line {^\.param tone_peak=0\.05 tone_low=2\.9e\+07 tone_high=3e\+07$} $deck] \
        [regexp -line {^set sweep_low_bin = 29$} $deck] [regexp -line {^set sweep_high_bin = 30$} $deck] \
        [regexp -line {^set sweep_floor_bins = \( 24 25 34 35 \)$} $deck]
} -result {1 1 1 1}

test csv-written {the CSV names its generator first} -body {
    set path [file join $scratch amplitude.csv]
    set result [dict replace [point 0.2 -88.39 -49.75] floor -139.2 ref_floor -154.9]
    sweep::write_csv $path amplitude [list $result [dict replace $result sweep frequency]]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines
} -result {{# written by benches/sweep.tcl (make sweep)} vpp,lin_im3_dbc,ref_im3_dbc,improvement_db,lin_floor_dbc,ref_floor_dbc 0.2,-88.39,-49.75,38.6400,-139.2,-154.9}

# the point's control script on two cubics

test stub-run {benches/sweep.ctl measures both stand-ins at 20 and 21 MHz, which the reader takes} -body {
    set run [spice::run sweep_stub]
    set found [sweep::collect [file join $root build runs tests sweep_stub]]
    set results [list [dict get $run status]]
    foreach {name a3} {im3_dbc 1.6e-3 ref_im3_dbc 1.6e-2} {
        set expected [expr {20 * log10(0.75 * $a3 * 0.05 ** 2 / (1e-3 + 2.25 * $a3 * 0.05 ** 2))}]
        lappend results [spice::near [dict get $found $name] $expected 0.1]
    }
    lappend results [expr {[dict get $found drive_floor_dbc] < -100}]
} -result {0 ok ok 1}

file delete -force $scratch
cleanupTests
