package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes runs charts plots} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]

set scratch [file join $root build tests charts]
file delete -force $scratch
file mkdir $scratch
::tcltest::temporaryDirectory $scratch
cd $root

set fixture tests/cases/charts
set fixture_plan [lucidgmc::charts::read_plan $fixture/plan.tcl]

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the committed plan's text with one edit, as a plan file of its own
proc plan_with {name from to} {
    set text [text_of specs/charts.tcl]
    if {[string first $from $text] < 0} { error "no '$from' in the plan" }
    return [write_text [file join $::scratch plans $name.tcl] [string map [list $from $to] $text]]
}

# a copy of the fixture's two tables under NAME, the table's text passed through EDIT
proc fixture_copy {name {table_edit {}} {curves_edit {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {file edit} [list nfet_01v8_lvt_tt.csv $table_edit nfet_01v8_lvt_tt_curves.csv $curves_edit] {
        set text [text_of [file join $::fixture $file]]
        if {$edit ne {}} { set text [{*}$edit $text] }
        write_text [file join $folder $file] $text
    }
    return $folder
}

proc replace_line {index line text} {
    set lines [split [string trimright $text \n] \n]
    return "[join [lreplace $lines $index $index {*}$line] \n]\n"
}

proc drop_line {index text} {
    set lines [split [string trimright $text \n] \n]
    return "[join [lreplace $lines $index $index] \n]\n"
}

# plan

test charts-plan-1 {the committed plan reads, with every device the designs use} -body {
    lsort [dict keys [dict get [lucidgmc::charts::read_plan specs/charts.tcl] devices]]
} -result {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}

test charts-plan-2 {every transistor length of every sizes file has a chart} -body {
    set plan [lucidgmc::charts::read_plan specs/charts.tcl]
    set missing {}
    foreach path [glob design/*.sizes.tcl] {
        dict for {cell groups} [lucidgmc::sizes::read $path] {
            dict for {group entry} $groups {
                set device [dict get $entry device]
                if {[lucidgmc::sizes::kind $device] ne "mos"} continue
                set lengths {}
                if {[dict exists $plan devices $device]} {
                    foreach size [dict get $plan devices $device] { lappend lengths [dict get $size l] }
                }
                set found 0
                foreach length $lengths {
                    if {abs($length - [dict get $entry l]) < 1e-9} { set found 1 }
                }
                if {!$found} { lappend missing "$path $cell $group $device l [dict get $entry l]" }
            }
        }
    }
    set missing
} -result {}

test charts-plan-3 {a missing plan fails} -body {
    lucidgmc::charts::read_plan specs/absent.tcl
} -returnCodes error -result {charts: cannot read specs/absent.tcl}

test charts-plan-4 {a plan without vsb fails} -body {
    lucidgmc::charts::read_plan [plan_with no_vsb "vsb        {0 0.3}" ""]
} -returnCodes error -match glob -result {charts: *no_vsb.tcl: no vsb}

test charts-plan-5 {an unknown key fails} -body {
    lucidgmc::charts::read_plan [plan_with extra_key "temp       27" "temp 27 colour blue"]
} -returnCodes error -match glob -result {*unknown key colour}

test charts-plan-6 {an unknown corner fails with its name} -body {
    lucidgmc::charts::read_plan [plan_with corner "{tt ss ff sf fs}" "{tt hh}"]
} -returnCodes error -match glob -result {*unknown corner 'hh'*}

test charts-plan-7 {an unknown device fails with its name} -body {
    lucidgmc::charts::read_plan [plan_with device "nfet_01v8_lvt \{" "nfet_99 \{"]
} -returnCodes error -result {charts: unknown device 'nfet_99' (known: nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt)}

test charts-plan-8 {a table step that is no whole number of sweep steps fails} -body {
    lucidgmc::charts::read_plan [plan_with step "table_step 0.01" "table_step 0.0105"]
} -returnCodes error -match glob -result {*table_step (0.0105) is not a whole number of 0.001}

test charts-plan-9 {unbalanced braces fail} -body {
    lucidgmc::charts::read_plan [plan_with braces "devices \{" "devices \{\{"]
} -returnCodes error -match glob -result {charts: *braces.tcl: *}

test charts-plan-10 {a size without a width fails} -body {
    lucidgmc::charts::read_plan [plan_with width "{l 20 w 0.42}" "{l 20}"]
} -returnCodes error -match glob -result {*size 'l 20' needs a positive w in um}

test charts-kit-1 {the kit nokit fails with a clear message} -body {
    lucidgmc::charts::library nokit
} -returnCodes error -match glob -result {charts: no kit 'nokit' under *}

test charts-kit-2 {a plan on the kit nokit fails before any run} -body {
    set plan [plan_with nokit "kit        sky130A" "kit nokit"]
    lucidgmc::charts::build $plan [file join $::scratch nokit_out]
} -returnCodes error -match glob -result {charts: no kit 'nokit' under *}

test charts-bin-1 {a size with no model bin fails and names it} -body {
    set plan [write_text [file join $scratch plans no_bin.tcl] [string map \
        {"{{l 0.5 w 5}}" "{{l 0.5 w 5} {l 1 w 0.3}}"} [text_of $fixture/plan.tcl]]]
    lucidgmc::charts::build $plan [file join $::scratch no_bin_out] {} 1
} -returnCodes error -match glob \
    -result {charts: nfet_01v8_lvt:tt: ngspice has no model bin for sky130_fd_pr__nfet_01v8_lvt x2 (L 1 um, W 0.3 um)*}

# pickers, each with unequal values in both orders

test charts-peak-1 {the greatest value in the middle} -body {
    lucidgmc::charts::peak {1 5 3}
} -result 1

test charts-peak-2 {the greatest value first and last} -body {
    list [lucidgmc::charts::peak {5 1 3}] [lucidgmc::charts::peak {1 3 5}]
} -result {0 2}

test charts-peak-3 {the first of equal greatest values} -body {
    lucidgmc::charts::peak {2 5 5}
} -result 1

test charts-peak-4 {no values fail} -body {
    lucidgmc::charts::peak {}
} -returnCodes error -result {charts: no values to take a peak of}

test charts-zero-1 {a falling crossing lies nearer the smaller value, both ways} -body {
    list [lucidgmc::charts::falling_zero {3 -1}] [lucidgmc::charts::falling_zero {1 -3}]
} -result {0.75 0.25}

test charts-zero-2 {a rising crossing is passed over} -body {
    lucidgmc::charts::falling_zero {-1 2 3 -1}
} -result 2.75

test charts-zero-3 {the search starts where it is told} -body {
    list [lucidgmc::charts::falling_zero {2 -1 2 -2}] [lucidgmc::charts::falling_zero {2 -1 2 -2} 1]
} -result {0.6666666666666666 2.5}

test charts-zero-4 {values that never fall through zero give no crossing} -body {
    list [lucidgmc::charts::falling_zero {-1 -2}] [lucidgmc::charts::falling_zero {1 2}]
} -result {{} {}}

test charts-zero-5 {an exact zero is the crossing} -body {
    lucidgmc::charts::falling_zero {2 0 -1}
} -result 1.0

test charts-below-1 {a fall below a level lies nearer the closer value, both ways} -body {
    list [lucidgmc::charts::falls_below {1.0 0.8 0.4} 0.5] \
        [lucidgmc::charts::falls_below {1.0 0.45} 0.5]
} -result {1.75 0.9090909090909091}

test charts-below-2 {values that stay above a level give nothing} -body {
    lucidgmc::charts::falls_below {1.0 0.8 0.6} 0.5
} -result {}

test charts-geometric-1 {geometric interpolation halfway between decades} -body {
    format %.6g [lucidgmc::charts::geometric {1 100} 0.5]
} -result 10

# curve figures against the EKV model, whose derivatives are known in closed form
set ekv_n 1.3
set ekv_is 1e-6
set ekv_vt 0.5
set ut [lucidgmc::charts::thermal_voltage 27]
set slope [expr {1.0 / (2.0 * $ekv_n * $ut)}]

# ID = IS ln^2(1 + e^x) with x = (VGS - VT)/(2 n UT); sigma = e^x/(1 + e^x), y = ln(1 + e^x)
proc ekv {vgs} {
    set x [expr {$::slope * ($vgs - $::ekv_vt)}]
    set y [expr {log(1.0 + exp($x))}]
    set sigma [expr {1.0 / (1.0 + exp(-$x))}]
    set s $::slope
    return [dict create id [expr {$::ekv_is * $y * $y}] \
        gm1 [expr {2.0 * $::ekv_is * $s * $y * $sigma}] \
        gm2 [expr {2.0 * $::ekv_is * $s * $s * ($sigma * $sigma + $y * $sigma * (1.0 - $sigma))}] \
        gm3 [expr {2.0 * $::ekv_is * $s ** 3 * $sigma * (1.0 - $sigma) * (3.0 * $sigma + $y * (1.0 - 2.0 * $sigma))}]]
}

# bisection of a falling function of x between low and high
proc root {function low high} {
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] > 0} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}

# gm n UT / ID of the EKV model in terms of y, 0.5 at y = 1.5936 (IC = 2.54 in its own terms)
proc half_point {y} { expr {(1.0 - exp(-$y)) / $y - 0.5} }
# 3 sigma + y (1 - 2 sigma), the factor of gm3 that changes sign, in terms of x
proc gm3_factor {x} {
    set sigma [expr {1.0 / (1.0 + exp(-$x))}]
    expr {3.0 * $sigma + log(1.0 + exp($x)) * (1.0 - 2.0 * $sigma)}
}

proc ekv_curve {{sign 1} {device nfet_01v8_lvt}} {
    set currents {}
    set gm {}
    set cgg {}
    for {set k 0} {$k <= 1800} {incr k} {
        set point [ekv [expr {$k * 0.001}]]
        lappend currents [expr {$sign * [dict get $point id]}]
        lappend gm [dict get $point gm1]
        lappend cgg 1e-14
    }
    set gds [lrepeat 179 2e-6]
    set plan [dict merge $::fixture_plan {table_step 0.01}]
    return [lucidgmc::charts::curve $plan $device tt {l 0.5 w 5} {0.9 0} $currents $gm $cgg $gds]
}

set ekv_result [ekv_curve]
set ekv_summary [dict get $ekv_result summary]

test charts-curve-1 {n is the weak-inversion slope within 0.1 %} -body {
    expr {abs([lindex $ekv_summary 7] / $ekv_n - 1.0) < 1e-3}
} -result 1

test charts-curve-2 {IS is half the current where gm n UT/ID falls to 0.5, within 0.2 %} -body {
    set y [root half_point 0.5 5.0]
    set expected [expr {$ekv_is * $y * $y / 2.0}]
    list [format %.4f $y] [expr {abs([lindex $ekv_summary 8] / $expected - 1.0) < 2e-3}]
} -result {1.5936 1}

test charts-curve-3 {the gm3 zero crossing lies where the closed form puts it, within 1 mV} -body {
    set x [root gm3_factor 0.0 10.0]
    set expected [expr {$ekv_vt + $x / $slope}]
    expr {abs([lindex $ekv_summary 9] - $expected) < 1e-3}
} -result 1

test charts-curve-4 {table rows match the closed-form derivatives within 0.1 %} -body {
    set problems {}
    foreach row [dict get $ekv_result rows] {
        lassign $row l vds vsb vgs id_w ic gm_id gm2_id gm3_id gm_gds ft
        if {abs($vgs - 0.3) > 1e-9 && abs($vgs - 0.9) > 1e-9} continue
        set point [ekv $vgs]
        set id [dict get $point id]
        foreach {name value expected} [list \
                id_w $id_w [expr {$id / 5e-6}] \
                ic $ic [expr {$id / [lindex $::ekv_summary 8]}] \
                gm_id $gm_id [expr {[dict get $point gm1] / $id}] \
                gm2_id $gm2_id [expr {[dict get $point gm2] / $id}] \
                gm3_id $gm3_id [expr {[dict get $point gm3] / $id}] \
                gm_gds $gm_gds [expr {[dict get $point gm1] / 2e-6}] \
                ft $ft [expr {[dict get $point gm1] / (2 * acos(-1) * 1e-14)}]] {
            if {abs($value / $expected - 1.0) > 1e-3} {
                lappend problems "$name at $vgs: $value against $expected"
            }
        }
    }
    set problems
} -result {}

test charts-curve-5 {rows every table step from one step to one short of the end} -body {
    set rows [dict get $ekv_result rows]
    list [llength $rows] [lindex $rows 0 3] [lindex $rows end 3]
} -result {179 0.01 1.79}

test charts-curve-6 {a pfet's negative drain current gives the same figures} -body {
    set pfet [dict get [ekv_curve -1 pfet_01v8] summary]
    expr {[lrange $pfet 7 10] eq [lrange $ekv_summary 7 10]}
} -result 1

test charts-curve-7 {a drain current that is not positive fails} -body {
    ekv_curve -1 nfet_01v8_lvt
} -returnCodes error -match glob -result {charts: nfet_01v8_lvt 0.5/5 at tt*: drain current * is not positive}

# reading

test charts-read-1 {the fixture loads as one curve of 35 rows with its figures} -body {
    set curves [lucidgmc::charts::load $fixture nfet_01v8_lvt tt]
    set curve [lindex $curves 0]
    list [llength $curves] [llength [dict get $curve columns vgs]] \
        [dict get $curve rows] [string is double -strict [dict get $curve gm3_zero_vgs]]
} -result {1 35 35 1}

test charts-read-2 {a row is found at its VGS and nowhere else} -body {
    set curve [lindex [lucidgmc::charts::load $fixture nfet_01v8_lvt tt] 0]
    list [dict get [lucidgmc::charts::row $curve 0.5] vgs] \
        [catch {lucidgmc::charts::row $curve 0.51} message] $message
} -result {0.5 1 {charts: the curve at l 5e-07 has no row at vgs 0.51}}

test charts-read-3 {a curve is found by length and bias and nowhere else} -body {
    set curves [lucidgmc::charts::load $fixture nfet_01v8_lvt tt]
    list [dict get [lucidgmc::charts::find_curve $curves 5e-7 0.9 0] n] \
        [catch {lucidgmc::charts::find_curve $curves 5e-7 0.3 0} message] $message
} -result {1.36952 1 {charts: no curve at l 5e-7, vds 0.3, vsb 0}}

test charts-read-4 {a missing table fails} -body {
    set folder [fixture_copy missing]
    file delete [file join $folder nfet_01v8_lvt_tt.csv]
    lucidgmc::charts::load $folder nfet_01v8_lvt tt
} -returnCodes error -match glob -result {charts: no table */nfet_01v8_lvt_tt.csv}

test charts-read-5 {a table for an unknown device fails} -body {
    lucidgmc::charts::load $fixture nfet_99 tt
} -returnCodes error -match glob -result {charts: unknown device 'nfet_99'*}

test charts-read-6 {a garbled number fails} -body {
    lucidgmc::charts::load [fixture_copy garbled {replace_line 5 {5e-07,0.9,0,0.2,abc,1,1,1,1,1,1}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*id_w 'abc' is not a number}

test charts-read-7 {a row with a field missing fails} -body {
    lucidgmc::charts::load [fixture_copy short_row {replace_line 5 {5e-07,0.9,0,0.2,1,1,1,1,1,1}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*holds 10 fields instead of 11}

test charts-read-8 {a table without its end line is truncated} -body {
    lucidgmc::charts::load [fixture_copy no_end {drop_line end}] nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*no end line, so the table is truncated}

proc cut_last_row {text} {
    set lines [lrange [split [string trimright $text \n] \n] 0 end-1]
    set last [lindex $lines end]
    return "[join [lreplace $lines end end [string range $last 0 end-4]] \n]\n"
}

test charts-read-9 {a table cut inside its last row fails} -body {
    lucidgmc::charts::load [fixture_copy cut cut_last_row] nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*truncated}

test charts-read-10 {rows missing before the end line fail} -body {
    lucidgmc::charts::load [fixture_copy fewer {drop_line 10}] nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*34 records where the end line counts 35}

test charts-read-11 {a table without its generator line fails} -body {
    lucidgmc::charts::load [fixture_copy no_generator {replace_line 0 {# hand-made}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*the first line does not name lucid-gmc charts*}

test charts-read-12 {a table with other columns fails} -body {
    lucidgmc::charts::load [fixture_copy header {replace_line 1 {l,vds,vsb,vgs,id,ic,gm_id,gm2_id,gm3_id,gm_gds,ft}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*the header is not 'l,vds,vsb,vgs,id_w,*}

test charts-read-13 {a curve that claims more rows than the table holds fails} -body {
    lucidgmc::charts::load [fixture_copy more_rows {} \
        {replace_line 2 {nfet_01v8_lvt,tt,27,5e-07,5e-06,0.9,0,1.36952,1.0105e-05,0.634734,2.51075,36}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*ends before the curve at l 5e-07}

test charts-read-14 {a garbled crossing fails and none is accepted} -body {
    set bad [catch {lucidgmc::charts::load [fixture_copy bad_zero {} \
        {replace_line 2 {nfet_01v8_lvt,tt,27,5e-07,5e-06,0.9,0,1.36952,1.0105e-05,x,2.51075,35}}] \
        nfet_01v8_lvt tt} message]
    set curves [lucidgmc::charts::load [fixture_copy no_zero {} \
        {replace_line 2 {nfet_01v8_lvt,tt,27,5e-07,5e-06,0.9,0,1.36952,1.0105e-05,none,none,35}}] \
        nfet_01v8_lvt tt]
    list $bad [string match {*: gm3_zero_vgs 'x' is neither a number nor none} $message] \
        [dict get [lindex $curves 0] gm3_zero_vgs]
} -result {1 1 none}

test charts-read-15 {a curve of another corner fails} -body {
    lucidgmc::charts::load [fixture_copy other_corner {} \
        {replace_line 2 {nfet_01v8_lvt,ss,27,5e-07,5e-06,0.9,0,1.36952,1.0105e-05,0.634734,2.51075,35}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*holds a curve of nfet_01v8_lvt at ss}

test charts-read-16 {VGS that does not rise fails} -body {
    lucidgmc::charts::load [fixture_copy falling {replace_line 5 {5e-07,0.9,0,0.1,1,1,1,1,1,1,1}}] \
        nfet_01v8_lvt tt
} -returnCodes error -match glob -result {*vgs 0.1 does not rise from 0.15}

test charts-read-17 {a table value of nan or inf fails} -body {
    lmap value {nan -nan inf -inf} {
        list [catch {lucidgmc::charts::load [fixture_copy not_finite \
            [list replace_line 5 "5e-07,0.9,0,0.2,$value,1,1,1,1,1,1"]] nfet_01v8_lvt tt} message] $message
    }
} -match glob -result {{1 {*id_w 'nan' is not a number}} {1 *'-nan'*} {1 *'inf'*} {1 *'-inf'*}}

test charts-read-18 {a crossing of nan or inf fails} -body {
    lmap value {nan -nan inf -inf} {
        catch {lucidgmc::charts::load [fixture_copy not_finite_zero {} \
            [list replace_line 2 "nfet_01v8_lvt,tt,27,5e-07,5e-06,0.9,0,1.36952,1.0105e-05,$value,2.51075,35"]] \
            nfet_01v8_lvt tt}
    }
} -result {1 1 1 1}

test charts-columns-1 {a wrdata value of nan or inf fails, a finite one reads} -body {
    set path [write_text [file join $::scratch columns good.txt] "0 1.5\n1 -2e-3\n"]
    set good [lucidgmc::charts::read_columns $path 2 2]
    set refused [lmap value {nan -nan inf -inf} {
        set path [write_text [file join $::scratch columns $value.txt] "0 1.5\n1 $value\n"]
        list [catch {lucidgmc::charts::read_columns $path 2 2} message] [string match "*'$value' is not a number" $message]
    }]
    list $good $refused
} -result {{{0 1.5} {1 -2e-3}} {{1 1} {1 1} {1 1} {1 1}}}

# plots

test charts-plot-1 {gnuplot draws the fixture's device} -body {
    set written [lucidgmc::plots::draw $fixture/plan.tcl $fixture [file join $scratch plots]]
    list [llength $written] [expr {[file size [lindex $written 0]] > 10000}]
} -result {1 1}

test charts-plot-2 {a missing table fails the plot} -body {
    set folder [fixture_copy plot_missing]
    file delete [file join $folder nfet_01v8_lvt_tt_curves.csv]
    lucidgmc::plots::draw $fixture/plan.tcl $folder [file join $scratch plots_missing]
} -returnCodes error -match glob -result {charts: no table *nfet_01v8_lvt_tt_curves.csv}

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
