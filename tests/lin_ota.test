package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
foreach part {sizes netlist runs charts ladders limits trims} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root benches lin_ota.tcl]
source [file join $root benches lin_ota_noise.tcl]

set scratch [file join $root build tests lin_ota]
file mkdir $scratch
::tcltest::temporaryDirectory $scratch

set kit_init {"set ngbehavior=hsa" "set ng_nomodcheck"}

proc search {name} {
    set run [spice::run lin_search_$name]
    set figures [spice::figures [dict get $run output]]
    set codes {}
    dict for {key value} $figures {
        if {[regexp {^im3_b(\d+)_r(\d+)$} $key -> bal rc]} { lappend codes $bal/$rc }
    }
    return [dict create status [dict get $run status] figures $figures codes $codes run $run]
}

proc result {found args} {
    set values {}
    foreach name $args { lappend values [spice::figure [dict get $found run] $name] }
    return $values
}

# code search on a stand-in for the transient

test search-interior {a least at the recorded Rc code takes three transients} -body {
    set found [search interior]
    list [dict get $found status] [result $found bal_best rc_best transients rc_at_end recorded_pair_only] \
        [dict get $found codes]
} -result {0 {7 32 3 0 0} {7/32 7/31 7/33}}

test search-lower {a least one Rc code down is picked, after the range's lower end and bisections} -body {
    set found [search lower]
    list [result $found rc_best transients rc_at_end] [dict get $found codes]
} -result {{31 7 0} {7/32 7/31 7/33 7/0 7/16 7/24 7/28}}

test search-upper {a least one Rc code up is picked the same way toward the upper end} -body {
    set found [search upper]
    list [result $found rc_best transients rc_at_end] [dict get $found codes]
} -result {{33 7 0} {7/32 7/31 7/33 7/63 7/48 7/40 7/36}}

test search-end {a least at the range's end is reported as the end code, and the run says so} -body {
    set found [search falling]
    list [result $found rc_best rc_at_end] [lindex [dict get $found codes] 3] \
        [string match "*best Rc code 0 is the end of its range*" [dict get $found run output]]
} -result {{0 1} 7/0 1}

test search-start-at-end {a recorded code at the range's end has one neighbour} -body {
    set found [search start_end]
    list [result $found rc_best transients rc_at_end] [dict get $found codes]
} -result {{0 2 1} {7/0 7/1}}

test search-far {a least far from the recorded code: the end code and three bisections, the best seen kept} -body {
    set found [search far]
    list [result $found rc_best transients] [lindex [dict get $found codes] 3]
} -result {{23 7} 7/0}

test search-tie {on equal values the earlier code stays, so the recorded code wins} -body {
    set found [search flat]
    result $found rc_best transients
} -result {32 3}

test search-balance-held {every form but the search over both codes keeps the recorded balance code} -body {
    set held {}
    foreach name {interior lower upper falling far fixed rc} {
        set found [search $name]
        lappend held [lsort -unique [lmap code [dict get $found codes] { lindex [split $code /] 0 }]]
    }
    lsort -unique $held
} -result {7}

test search-meets {a recorded pair at -58 dBc and 10 dB stands alone and says it is an upper bound} -body {
    set found [search meets]
    list [result $found recorded_pair_only transients] \
        [string match "*recorded pair meets every binding row*upper bound*" [dict get $found run output]]
} -result {{1 1} 1}

test search-misses-im3 {a recorded pair at -57.99 dBc runs its Rc neighbours} -body {
    result [search misses_im3] recorded_pair_only transients
} -result {0 3}

test search-misses-gain {a recorded pair 9.99 dB under the reference runs its Rc neighbours} -body {
    result [search misses_gain] recorded_pair_only transients
} -result {0 3}

test search-fixed {the fixed form runs the recorded pair alone} -body {
    set found [search fixed]
    result $found bal_best rc_best transients
} -result {7 32 1}

test search-rc {the full form's Rc search runs every eighth code, then closes in on the least} -body {
    set found [search rc]
    list [result $found bal_best rc_best transients] [lrange [dict get $found codes] 0 8]
} -result {{7 37 15} {7/0 7/8 7/16 7/24 7/32 7/40 7/48 7/56 7/63}}

test search-both {the search over both codes steps to the null, runs the balance line and the Rc search} -body {
    set found [search both]
    result $found bal_best rc_best search_transients
} -result {5 40 33}

test search-both-end {a null beyond the balance range sends the search to the end code} -body {
    set found [search both_end]
    list [result $found bal_best bal_at_end] [expr {[result $found transients] <= 8 + 16 + 15}]
} -result {{0 1} 1}

test search-sweep {the sweep runs every balance code and every Rc code through the search's pair} -body {
    set found [search sweep]
    set lines [lmap code [dict get $found codes] { lassign [split $code /] bal rc; expr {$bal == 5 || $rc == 40} }]
    list [result $found transients] [llength [lsearch -all $lines 1]]
} -result {82 79}

test search-outside {start codes outside the ranges fail} -body {
    set found [search outside]
    list [dict get $found status] [string match "*start codes 16 and 32 lie outside*" [dict get $found run output]]
} -result {1 1}

# the runner's own checks

test trims-read {the recorded codes read by corner} -body {
    set path [makeFile "# codes\ncorner,bal,rc\ntt,7,37\nss,10,36\n" trims_ok.csv]
    lin_ota_bench::read_trims $path 16 64
} -result {tt {7 37} ss {10 36}}

test trims-missing {a missing trims file fails} -body {
    lin_ota_bench::read_trims [file join $scratch none.csv] 16 64
} -returnCodes error -match glob -result {cannot read *}

test trims-garbled {a row that is not corner, bal, rc fails} -body {
    lin_ota_bench::read_trims [makeFile "corner,bal,rc\ntt,seven,37\n" trims_garbled.csv] 16 64
} -returnCodes error -match glob -result {*garbled row 'tt,seven,37'}

test trims-past-range {a code just past the range fails, the last one reads} -body {
    set last [lin_ota_bench::read_trims [makeFile "corner,bal,rc\ntt,15,63\n" trims_last.csv] 16 64]
    set past [catch {lin_ota_bench::read_trims [makeFile "corner,bal,rc\ntt,16,63\n" trims_past.csv] 16 64} message]
    list $last $past [string match *garbled* $message]
} -result {{tt {15 63}} 1 1}

test trims-twice {a corner recorded twice fails} -body {
    lin_ota_bench::read_trims [makeFile "corner,bal,rc\ntt,7,37\ntt,8,37\n" trims_twice.csv] 16 64
} -returnCodes error -match glob -result {*tt is recorded twice}

test trims-no-header {a file without its header row fails} -body {
    lin_ota_bench::read_trims [makeFile "tt,7,37\n" trims_header.csv] 16 64
} -returnCodes error -match glob -result {*must name corner, bal and rc}

test start-codes {the corner's codes, then its process's, then the middle for the search over both codes only} -body {
    set recorded {tt {7 37} ss {10 36}}
    list [lin_ota_bench::start_codes $recorded ss ss short 16 32] \
        [lin_ota_bench::start_codes $recorded ss_rlow ss short 16 32] \
        [lin_ota_bench::start_codes $recorded ff ff both 16 32] \
        [catch {lin_ota_bench::start_codes $recorded ff ff short 16 32}] \
        [catch {lin_ota_bench::start_codes $recorded ff ff rc 16 32}]
} -result {{10 36} {10 36} {8 32} 1 1}

# the trims table's rule, digest and header

test trims-pick-deeper {the deeper IM3 wins, in either order} -body {
    list [lucidgmc::trims::pick {{9 40 -80.1} {10 47 -89.8}} 16 64] \
        [lucidgmc::trims::pick {{10 47 -89.8} {9 40 -80.1}} 16 64]
} -result {{10 47 -89.8} {10 47 -89.8}}

test trims-pick-tie {on a tie the balance code nearer the middle wins, in either order, then the Rc code} -body {
    list [lucidgmc::trims::pick {{4 40 -85.0} {8 40 -85.0}} 16 64] \
        [lucidgmc::trims::pick {{8 40 -85.0} {4 40 -85.0}} 16 64] \
        [lucidgmc::trims::pick {{9 50 -85.0} {9 30 -85.0}} 16 64] \
        [lucidgmc::trims::pick {{9 30 -85.0} {9 50 -85.0}} 16 64]
} -result {{8 40 -85.0} {8 40 -85.0} {9 30 -85.0} {9 30 -85.0}}

test trims-pick-equal-distance {codes 7 and 8 lie alike about the middle, so the lower wins} -body {
    list [lucidgmc::trims::pick {{8 40 -85.0} {7 40 -85.0}} 16 64] \
        [lucidgmc::trims::pick {{7 40 -85.0} {8 40 -85.0}} 16 64]
} -result {{7 40 -85.0} {7 40 -85.0}}

test trims-pick-none {no pair to pick from fails} -body {
    lucidgmc::trims::pick {} 16 64
} -returnCodes error -result {trims: no pair to pick from}

test trims-pairs {the pairs of a log, and a pair that is no number fails} -body {
    list [lucidgmc::trims::pairs "im3_b10_r47 = -89.77\nim3_dbc = -89.77\nim3_b09_r43 = -83.3\n"] \
        [catch {lucidgmc::trims::pairs "im3_b10_r47 = nan\n"}]
} -result {{{10 47 -89.77} {9 43 -83.3}} 1}

proc trims_table {digest rows} {
    set text "# sizes: design/lin_ota.sizes.tcl\n# digest: $digest\ncorner,bal,rc,im3_dbc\n"
    foreach row $rows { append text "[join $row ,]\n" }
    return $text
}
set all_rows {{tt 10 47 -89.8} {ss 10 46 -88.1} {ff 9 43 -83.3} {sf 10 43 -84.4} {fs 9 43 -84.8}}

test trims-check-fresh {a table with every corner and the digest of the sources passes} -body {
    set path [makeFile [trims_table [lucidgmc::trims::digest $root] $all_rows] trims_fresh.csv]
    dict get [lucidgmc::trims::check $root $path 16 64] rows ff
} -result {9 43}

test trims-check-stale {a table whose digest is not the sources' fails} -body {
    set path [makeFile [trims_table [string repeat 0 64] $all_rows] trims_stale.csv]
    lucidgmc::trims::check $root $path 16 64
} -returnCodes error -match glob -result {*stale*}

test trims-check-missing-row {a table without a corner fails} -body {
    set path [makeFile [trims_table [lucidgmc::trims::digest $root] [lrange $all_rows 0 3]] trims_short.csv]
    lucidgmc::trims::check $root $path 16 64
} -returnCodes error -match glob -result {*no codes for fs}

test trims-check-garbled-row {a garbled row fails} -body {
    set rows [lreplace $all_rows 2 2 {ff nine 43 -83.3}]
    set path [makeFile [trims_table [lucidgmc::trims::digest $root] $rows] trims_bad.csv]
    lucidgmc::trims::check $root $path 16 64
} -returnCodes error -match glob -result {*garbled row 'ff,nine,43,-83.3'}

test trims-im3-column {the IM3 column reads per corner, and one that is no number is a garbled row} -body {
    set path [makeFile [trims_table [string repeat 0 64] $all_rows] trims_im3.csv]
    set bad [makeFile [trims_table [string repeat 0 64] [lreplace $all_rows 1 1 {ss 10 46 deep}]] trims_im3_bad.csv]
    list [dict get [lucidgmc::trims::read $path 16 64] im3 fs] [catch {lucidgmc::trims::read $bad 16 64} message] \
        [string match {*garbled row 'ss,10,46,deep'} $message]
} -result {-84.8 1 1}

test trims-check-no-digest {a table that names no digest fails} -body {
    set path [makeFile "# sizes: design/lin_ota.sizes.tcl\ncorner,bal,rc\ntt,10,47\nss,10,46\nff,9,43\nsf,10,43\nfs,9,43\n" trims_nodigest.csv]
    lucidgmc::trims::check $root $path 16 64
} -returnCodes error -match glob -result {*names no digest}

test trims-committed {the committed table is fresh and names every corner} -body {
    set ranges [lin_ota_bench::code_ranges]
    dict size [dict get [lucidgmc::trims::check $root [file join $root design lin_ota.trims.csv] \
        [dict get $ranges bal_codes] [dict get $ranges rc_codes]] rows]
} -result 5

test trims-format {the table the writer gives reads back with its notes} -body {
    set rows {tt {10 47 -89.8} ss {10 46 -88.1} ff {9 43 -83.3} sf {10 43 -84.4} fs {9 43 -84.8}}
    set path [makeFile [lucidgmc::trims::format_table $rows design/lin_ota.sizes.tcl abc benches/lin_ota_trims.tcl] trims_written.csv]
    set table [lucidgmc::trims::read $path 16 64]
    list [dict get $table rows sf] [dict get $table notes digest] [dict get $table notes sizes]
} -result {{10 43} abc design/lin_ota.sizes.tcl}

test trims-balance-pins {another balance code in the table sets the run's balance pins to it} -body {
    set path [makeFile [trims_table [string repeat 0 64] {{tt 3 47 -80} {ss 12 46 -80}}] trims_pins.csv]
    set recorded [lin_ota_bench::read_trims $path 16 64]
    set pins {}
    foreach corner {tt ss} {
        lassign [lin_ota_bench::start_codes $recorded $corner $corner short 16 32] bal rc
        set channel [open [file join $scratch pins_start.ctl] w]
        puts -nonewline $channel [lin_ota_bench::start_script [list lin_root $root lin_bal_start $bal \
            lin_rc_start $rc lin_bal_bits 4 lin_rc_bits 6]]
        close $channel
        set run [spice::run lin_codes_pins]
        lappend pins [lmap bit {0 1 2 3} { format %.1f [spice::figure $run bal${bit}_v] }]
    }
    set pins
} -result {{1.8 1.8 0.0 0.0} {0.0 0.0 1.8 1.8}}

# the decks the runner writes

test decks-header {every deck the runner writes includes signoff's header first, and the reference its own cell} -body {
    set decks [lin_ota_bench::decks $root /h/header.spice /n/lin.spice /r/ref_ota.spice]
    set found {}
    dict for {name text} $decks {
        set lines [split $text \n]
        lappend found $name [lindex $lines 1] [expr {[string first {$ROOT} $text] < 0}]
    }
    set found
} -result {reference {.include "/h/header.spice"} 1 lin_ota {.include "/h/header.spice"} 1}

test decks-reference-alone {the lin_ota deck holds no reference, and the reference deck no lin_ota} -body {
    set decks [lin_ota_bench::decks $root /h/header.spice /n/lin.spice /r/ref_ota.spice]
    list [regexp -line {^Xref } [dict get $decks lin_ota]] [regexp -line {^Xdut } [dict get $decks reference]] \
        [string match "*/n/lin.spice*/r/ref_ota.spice*" [dict get $decks reference]] \
        [string match "*/r/ref_ota.spice*" [dict get $decks lin_ota]] [string match "*/n/lin.spice*" [dict get $decks lin_ota]]
} -result {0 0 1 0 1}

test decks-source {the source resistance reaches both decks, 0 by default, and a negative or garbled one fails} -body {
    set plain [lin_ota_bench::decks $root /h/header.spice /n/lin.spice /r/ref_ota.spice]
    set fifty [lin_ota_bench::decks $root /h/header.spice /n/lin.spice /r/ref_ota.spice 50]
    list [regexp -line {^Vsp INPS INP 0$} [dict get $plain lin_ota]] \
        [regexp -line {^Rsn INNS INN 50$} [dict get $fifty lin_ota]] \
        [regexp -line {^Rspr RINPS RINP 50$} [dict get $fifty reference]] \
        [string match {*RSOURCE*} [dict values $fifty]] \
        [catch {lin_ota_bench::decks $root /h /n /r -1}] [catch {lin_ota_bench::decks $root /h /n /r 50ohm}]
} -result {1 1 1 0 1 1}

test binding-rows {the short form's stop takes the binding rows' limits from the limits file} -body {
    dict values [lin_ota_bench::binding $root]
} -result {-58 10}

set required_log ""
foreach name $lin_ota_bench::required { append required_log "$name = 1\n" }

test figures-read {every required figure read once} -body {
    dict get [lin_ota_bench::figures "$required_log\nim3_b7_r37 = -91.2\n"] im3_b7_r37
} -result -91.2

test figures-missing {a run without one of the required figures fails} -body {
    lin_ota_bench::figures [string map {"vn_10meg_nv = 1\n" ""} $required_log]
} -returnCodes error -result {the run printed no vn_10meg_nv}

test figures-twice {a figure printed twice fails} -body {
    lin_ota_bench::figures "${required_log}im3_dbc = -80\n"
} -returnCodes error -result {figure im3_dbc is printed twice}

test figures-garbled {a figure that is no number fails} -body {
    lin_ota_bench::figures "${required_log}pm_deg2 = nan(x)\n"
} -returnCodes error -match glob -result {figure pm_deg2 is not a number*}

foreach {name value} {nan nan minus-nan -nan inf inf minus-inf -inf} {
    test figures-$name "a figure of $value fails" -body {
        lin_ota_bench::figures [string map [list "pm_deg = 1" "pm_deg = $value"] $required_log]
    } -returnCodes error -result "figure pm_deg is not a number: '$value'"
}

test figures-other-spellings {NaN, Inf, infinity and an overflow fail as figures too} -body {
    lmap value {NaN Inf infinity -Infinity 1e500} {
        catch {lin_ota_bench::figures [string map [list "pm_deg = 1" "pm_deg = $value"] $required_log]}
    }
} -result {1 1 1 1 1}

test klu-count {every transient must have run on KLU} -body {
    set line "Using KLU as Direct Linear Solver\n"
    set sparse "Using SPARSE 1.3 as Direct Linear Solver\n"
    list [lin_ota_bench::klu_transients "$sparse$line$line$line" {transients 3}] \
        [catch {lin_ota_bench::klu_transients "$sparse$line$sparse$line" {transients 3}} message] $message
} -result {3 1 {3 transients ran but 2 of them on KLU}}

# the runner's ngspice run, on small decks of its own

proc case_run {name} {
    global root
    set channel [open [file join $root tests cases $name.sp]]
    set deck [read $channel]
    close $channel
    set folder [file join $root build runs tests $name]
    lucidgmc::runs::prepare $folder $deck
    return $folder
}

test run-clean {a clean run gives its log} -body {
    set log [lin_ota_bench::simulate [case_run lin_run_clean]]
    regexp -line {^rc0_ma = (\S+)} $log -> value
    set value
} -result 1.800000e+00

test run-missing-source {a code step on a source the deck does not hold fails, though ngspice exits 0} -body {
    lin_ota_bench::simulate [case_run lin_run_missing_source]
} -returnCodes error -match glob -result {ngspice failed in *: ngspice: Error: no such device or model name vnokit}

test run-unset-option {an option unset after it was given fails the run} -body {
    lin_ota_bench::simulate [case_run lin_run_unset_option]
} -returnCodes error -match glob -result {ngspice failed in *}

test run-no-deck {a folder without a deck fails} -body {
    set folder [file join $root build runs tests lin_run_no_deck]
    file delete -force $folder
    file mkdir $folder
    lin_ota_bench::simulate $folder
} -returnCodes error -match glob -result {ngspice failed in *}

# ladders, against hand calculations on made-up kit figures

set kit_figures {farad_per_um2 2e-15 rc_switch_ohm 400 balance_switch_ohm 1200
    rc {slope 56 end 72} balance {slope 1000 end 960}}
set trims {
    rc      {bits 6 lsb 0.03 cap_pf 3.5 frequency 10e6 segment_w 5.73 cap {w 20 l 22} switch {device nfet_01v8 w 2 l 0.15}}
    balance {bits 4 high 0.08 low -0.04 step_most 0.01 branch_w 0.35 switch {device nfet_01v8_lvt w 5 l 0.35}
             inverter {p {device pfet_01v8 w 1 l 0.15} n {device nfet_01v8 w 0.5 l 0.15}}}
}

test ladder-rc-hand {C, the nominal Rc and the LSB segment agree with the hand calculation} -body {
    set rc [lucidgmc::ladders::rc_design $trims $kit_figures]
    set farad [expr {4 * 2e-15 * 440}]
    set nominal [expr {1.0 / (2 * acos(-1) * 10e6 * $farad)}]
    list [dict get $rc caps] [spice::near [dict get $rc nominal] $nominal 0.5] \
        [spice::near [dict get $rc segment] [expr {0.03 * $nominal}] 0.6] \
        [spice::near [lindex [dict get $rc values] 0] [expr {63 * [dict get $rc segment]}] 0.01]
} -result {4 ok ok ok}

test ladder-rc-falls {Rc falls with every code step} -body {
    set values [dict get [lucidgmc::ladders::rc_design $trims $kit_figures] values]
    set rises {}
    for {set code 1} {$code < 64} {incr code} {
        if {[lindex $values $code] >= [lindex $values $code-1]} { lappend rises $code }
    }
    set rises
} -result {}

test ladder-balance-hand {with no fixed branch k2 runs from the top units over all, to the top and branches over all} -body {
    set even [dict replace $trims balance [dict replace [dict get $trims balance] high 0.0667 low -0.04]]
    set balance [lucidgmc::ladders::balance_design $even $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]]
    set values [dict get $balance values]
    list [dict get $balance fixed_side] [spice::near [lindex $values 0] [expr {0.375 * 0.96}] 2e-4] \
        [spice::near [lindex $values end] [expr {0.375 * 1.0667}] 3e-4] \
        [spice::near [dict get $balance source_ohm] [expr {1.0 / (1.0 / 4133 + 1.0 / 2479.8 + 15.0 / (8 * [dict get $balance unit_ohm] * 1.0024))}] 1]
} -result {none ok ok ok}

test ladder-balance-fixed {a range above the units' share gets a fixed branch to the input} -body {
    set high [dict replace $trims balance [dict replace [dict get $trims balance] high 0.084 low -0.036]]
    set balance [lucidgmc::ladders::balance_design $high $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]]
    set values [dict get $balance values]
    list [dict get $balance fixed_side] [expr {[lindex $values 0] < 0.375 && [lindex $values end] > 0.375 * 1.08}]
} -result {input 1}

test ladder-balance-rises {k2 rises with every balance code} -body {
    set values [dict get [lucidgmc::ladders::balance_design $trims $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]] values]
    set falls {}
    for {set code 1} {$code < 16} {incr code} {
        if {[lindex $values $code] <= [lindex $values $code-1]} { lappend falls $code }
    }
    set falls
} -result {}

test ladder-balance-step {a step just over the most allowed fails, one just under passes} -body {
    set balance [lucidgmc::ladders::balance_design $trims $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]]
    set largest [dict get $balance largest_step]
    set over [dict replace $trims balance [dict replace [dict get $trims balance] step_most [expr {$largest * 0.999}]]]
    set under [dict replace $trims balance [dict replace [dict get $trims balance] step_most [expr {$largest * 1.001}]]]
    list [catch {lucidgmc::ladders::balance_design $over $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]} message] \
        [string match "*more bits are needed" $message] \
        [catch {lucidgmc::ladders::balance_design $under $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]}]
} -result {1 1 0}

test ladder-balance-one-sided {a range that does not reach both sides of the divider's k2 fails} -body {
    set low [dict replace $trims balance [dict replace [dict get $trims balance] high 0 low -0.1]]
    lucidgmc::ladders::balance_design $low $kit_figures [expr {5 * 826.6}] [expr {3 * 826.6}]
} -returnCodes error -match glob -result {*from below the divider's own k2 to above it}

test ladder-spec-missing {a trims spec without a key fails} -body {
    lucidgmc::ladders::check_spec spec.tcl [dict replace $trims rc [dict remove [dict get $trims rc] lsb]]
} -returnCodes error -result {size: spec.tcl: trims rc has no lsb}

test ladder-short-piece {a piece under 1 um fails} -body {
    lucidgmc::ladders::length_for {slope 56 end 72} 100
} -returnCodes error -match glob -result {*would be 0.50 um long, under 1 um}

# the sizing stage's printed report (build/design/lin_ota.size.txt, written by make sizes-check)

proc size_report {{path {}}} {
    global root
    if {$path eq {}} {
        set path [file join $root build design lin_ota.size.txt]
    }
    if {![file readable $path]} {
        error "cannot read $path; make sizes-check writes it"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# k2 at the first and last balance codes, the last code and the largest step in %
proc report_ladder {text} {
    set number {([-+0-9.eE]+)}
    if {![regexp "k2 from $number \\(code 0,\[^)\]*\\) to $number \\(code (\\d+),\[^)\]*\\), largest step $number %" \
            $text -> first last code step]} {
        error "the report has no balance ladder line"
    }
    foreach value [list $first $last $step] {
        if {![lucidgmc::runs::finite $value]} { error "the balance ladder line holds '$value'" }
    }
    return [dict create first $first last $last code $code step_pct $step]
}

# the chosen network's row of the network table, by the table's column names
proc report_chosen {text} {
    set header [regexp -inline -line {^network\s+n1\s.*$} $text]
    set row [regexp -inline -line {^chosen\s+\d.*$} $text]
    if {$header eq {} || $row eq {}} {
        error "the report has no network table with a chosen row"
    }
    set names [lindex $header 0]
    set values [lindex $row 0]
    if {[llength $names] != [llength $values]} {
        error "the chosen row has [llength $values] columns where the table has [llength $names]"
    }
    set chosen [dict create]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        dict set chosen $name $value
    }
    foreach name {main aux} {
        if {![dict exists $chosen $name] || ![lucidgmc::runs::finite [dict get $chosen $name]]} {
            error "the chosen row has no number under $name"
        }
    }
    return $chosen
}

test report-missing {a missing report fails} -body {
    size_report [file join $scratch none.size.txt]
} -returnCodes error -match glob -result {cannot read *none.size.txt; make sizes-check writes it}

test report-ladder {the balance ladder line reads, and a report without it or with a garbled figure fails} -body {
    set line "  k2 from 0.3619 (code 0, -3.49 %) to 0.4068 (code 15, +8.48 %), largest step 0.83 %; switch finger 1163 Ohm"
    list [report_ladder "Balance: k2 0.3750\n$line\n"] [catch {report_ladder "Balance: k2 0.3750\n"} missing] $missing \
        [catch {report_ladder [string map {0.4068 0.40.68} $line]} garbled] $garbled
} -result {{first 0.3619 last 0.4068 code 15 step_pct 0.83} 1 {the report has no balance ladder line} 1 {the balance ladder line holds '0.40.68'}}

test report-chosen {the chosen row reads by column, and a short, garbled or missing row fails} -body {
    set header "network                n1 n2 nR  main   aux trans  ok"
    list [report_chosen "$header\nchosen                  1  1  2  17.9  17.2  24.8 yes\n"] \
        [catch {report_chosen "$header\nchosen                  1  1  2  17.9  17.2 yes\n"} short] $short \
        [catch {report_chosen "$header\nchosen                  1  1  2  17.9  17,2  24.8 yes\n"} garbled] $garbled \
        [catch {report_chosen "$header\nchosen: k2 0.3750 built\n"} missing] $missing
} -result {{n1 1 n2 1 nR 2 main 17.9 aux 17.2 trans 24.8 ok yes} 1 {the chosen row has 7 columns where the table has 8} 1 {the chosen row has no number under aux} 1 {the report has no network table with a chosen row}}

# the bench on the schematic at tt

proc schematic_run {name form} {
    global root
    set folder [file join $root build runs tests $name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib \"[lucidgmc::charts::library sky130A]\" tt\n.temp 27\n.param vdd=1.8"
    close $channel
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach cell {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota} {
        set source [open [file join $root build cells $cell.spice]]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set environment [list SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt LIN_OTA_FORM=$form SPICE_USERINIT_DIR=]
    set status [catch {exec env {*}$environment tclsh [file join $root benches lin_ota.tcl] 2>@1} output]
    return [dict create status $status output $output]
}

# one short run at tt, shared by the tests that read it
proc short_tt_run {} {
    global short_tt
    if {![info exists short_tt]} {
        set short_tt [schematic_run lin_ota_short short]
    }
    return $short_tt
}

set limits [lucidgmc::limits::read [file join $root signoff lin_ota.limits.toml]]

test bench-short-tt {the short form at tt measures every row at the recorded pair alone, each transient on KLU} -body {
    set run [short_tt_run]
    list [dict get $run status] [spice::figure $run recorded_pair_only] \
        [spice::figure $run transients] [spice::figure $run klu_transients] \
        [expr {[spice::figure $run im3_dbc] <= -58}] [expr {[spice::figure $run im3_improvement_db] >= 10}] \
        [expr {[spice::figure $run vn_10meg_nv] <= 40}] [expr {[spice::figure $run aux_cmfb_peak_db] <= -6}] \
        [expr {[spice::figure $run pm_deg] >= [lucidgmc::limits::bound $limits cmfb_pm min]}]
} -result {0 1 1 1 1 1 1 1 1}

test bench-cmfb-peak-sizing {the aux CMFB peak at tt agrees with the sizing stage's within 1.5 dB} -body {
    set network [lindex [lucidgmc::read_settings test [file join $root design lin_ota.sizes.tcl] network] 0]
    # The stage leaves out the output conductances at the error amplifier's load diode and at the
    # fold node, which take about 0.9 dB. 1.5 dB holds that, where a factor of 2 in loop gain is 6 dB.
    spice::near [spice::figure [short_tt_run] aux_cmfb_peak_db] [dict get $network cmfb_peak_db] 1.5
} -result ok

test bench-solvers {KLU and the default solver give the same IM3 within 0.05 dB} -body {
    set run [spice::run lin_ota_solvers $kit_init]
    list [dict get $run status] [spice::near [spice::figure $run im3_klu_dbc] [spice::figure $run im3_sparse_dbc] 0.05] \
        [regexp -all -line {^Using KLU} [dict get $run output]] [regexp -all -line {^Using SPARSE} [dict get $run output]]
} -result {0 ok 1 1}

test bench-step {near the IM3 row the bench's step reads within 0.02 dB of a sixteenth of the sample interval} -body {
    set run [spice::run lin_ota_step $kit_init]
    set bench [spice::figure $run im3_bench_dbc]
    list [dict get $run status] [expr {abs($bench + 58.0) <= 4.0}] \
        [spice::near $bench [spice::figure $run im3_fine_dbc] 0.02]
} -result {0 1 ok}

# what each code does, from the AC run of every code

proc codes_ac_run {} {
    global codes_ac kit_init
    if {![info exists codes_ac]} {
        set codes_ac [spice::run lin_ota_codes_ac $kit_init]
    }
    return $codes_ac
}

# The codes that break a ladder's sense: balance codes whose aux weight does not rise over the
# code before, and Rc codes whose phase step has not the sign of the whole span. A step of no
# size breaks it too.
proc codes_against_sense {run bal_codes rc_codes} {
    set falls {}
    for {set code 1} {$code < $bal_codes} {incr code} {
        set before [spice::figure $run bal_[expr {$code - 1}]_weight]
        if {[spice::figure $run bal_${code}_weight] <= $before} { lappend falls $code }
    }
    set first [spice::figure $run rc_0_phase_deg]
    set span [expr {[spice::figure $run rc_[expr {$rc_codes - 1}]_phase_deg] - $first}]
    set reversed {}
    set before $first
    for {set code 1} {$code < $rc_codes} {incr code} {
        set phase [spice::figure $run rc_${code}_phase_deg]
        if {($phase - $before) * $span <= 0} { lappend reversed $code }
        set before $phase
    }
    return [dict create balance $falls rc $reversed]
}

# Codes 0 and last whose aux weight misses the k2 of TRIMS (bal_k2_first, bal_k2_last) by more
# than the share TOLERANCE, each as {code weight k2}.
proc k2_misses {run trims tolerance} {
    set last [expr {(1 << [dict get $trims bal_bits]) - 1}]
    set misses {}
    foreach {code key} [list 0 bal_k2_first $last bal_k2_last] {
        set k2 [dict get $trims $key]
        set weight [spice::figure $run bal_${code}_weight]
        if {abs($weight / $k2 - 1.0) > $tolerance} { lappend misses [list $code $weight $k2] }
    }
    return $misses
}

# a run log of made-up weights and phases for the checks above
proc code_log {weights phases} {
    set log ""
    set code 0
    foreach weight $weights { append log "bal_${code}_weight = $weight\n"; incr code }
    set code 0
    foreach phase $phases { append log "rc_${code}_phase_deg = $phase\n"; incr code }
    return [dict create status 0 output $log]
}

proc design_trims {} {
    global root
    return [lindex [lucidgmc::read_settings test [file join $root design lin_ota.sizes.tcl] trims] 0]
}

# The built netlists copied into the scratch folder with the deliberate bug of tests/faults/NAME.patch
proc faulted_cells {name} {
    global root scratch
    set built [glob -nocomplain [file join $root build cells *.spice]]
    if {$built eq {}} {
        error "no netlists in build/cells"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy {*}$built $folder
    exec patch --batch --forward -p1 -d $folder -i [file join $root tests faults $name.patch] 2>@1
    return $folder
}

test sense-rising {a balance weight that rises and an Rc phase that falls at every code pass} -body {
    codes_against_sense [code_log {0.36 0.37 0.38} {-0.6 -0.7 -0.9 -1.2}] 3 4
} -result {balance {} rc {}}

test sense-flat {a step of no size breaks either ladder's sense} -body {
    codes_against_sense [code_log {0.36 0.37 0.37} {-0.6 -0.7 -0.7 -1.2}] 3 4
} -result {balance 2 rc 2}

test sense-reversed {a balance code that lowers the weight, or an Rc step against the span, fails} -body {
    list [codes_against_sense [code_log {0.37 0.36 0.38} {-0.6 -0.7 -0.65 -1.2}] 3 4] \
        [codes_against_sense [code_log {0.36 0.37 0.38} {-1.2 -0.9 -0.95 -0.6}] 3 4]
} -result {{balance 1 rc 2} {balance {} rc 2}}

test sense-missing {a code missing from the log fails} -body {
    codes_against_sense [code_log {0.36 0.37} {-0.6 -0.7 -0.9 -1.2}] 3 4
} -returnCodes error -result {spice: no bal_2_weight in the log}

test sense-garbled {a weight that is no number fails} -body {
    codes_against_sense [code_log {0.36 x 0.38} {-0.6 -0.7 -0.9 -1.2}] 3 4
} -returnCodes error -result {spice: bal_1_weight is not a number: 'x'}

test sense-k2-limit {a weight just inside 1 % of k2 at either end passes, one just past fails} -body {
    set trims {bal_bits 1 bal_k2_first 0.36 bal_k2_last 0.40}
    list [k2_misses [code_log {0.363564 0.396040} {}] $trims 0.01] \
        [llength [k2_misses [code_log {0.363636 0.40} {}] $trims 0.01]] \
        [llength [k2_misses [code_log {0.36 0.395960} {}] $trims 0.01]]
} -result {{} 1 1}

test bench-codes-ac {every Rc code moves the direct path's phase but not its weight, every balance code the aux weight but not its phase} -body {
    set run [codes_ac_run]
    list [dict get $run status] [regexp -line {^Error} [dict get $run output]] \
        [spice::figure $run rc_phase_steps_moved] [spice::figure $run bal_weight_steps_moved]
} -result {0 0 63 15}

test bench-codes-ac-limits {the Rc code's weight change is under 0.5 % and the balance code's phase spread under 0.1 degree} -body {
    set run [codes_ac_run]
    list [expr {[spice::figure $run rc_weight_most_pct] < 0.5}] [expr {[spice::figure $run bal_phase_spread_deg] < 0.1}] \
        [expr {[spice::figure $run rc_phase_span_deg] > 1}] [expr {[spice::figure $run bal_weight_span_pct] > 8}]
} -result {1 1 1 1}

test bench-codes-ac-sense {every balance code raises the aux weight, every Rc code moves the phase one way, and the end weights are the sizes file's k2 within 1 %} -body {
    set run [codes_ac_run]
    set trims [design_trims]
    list [dict get $run status] \
        [codes_against_sense $run [expr {1 << [dict get $trims bal_bits]}] [expr {1 << [dict get $trims rc_bits]}]] \
        [k2_misses $run $trims 0.01]
} -result {0 {balance {} rc {}} {}}

test bench-codes-ac-balance-swapped {two balance bits swapped fail the sense check, though every code still moves} -body {
    set run [spice::run lin_ota_codes_ac $kit_init [faulted_cells lin_ota_balance_swap]]
    set trims [design_trims]
    list [dict get $run status] [spice::figure $run bal_weight_steps_moved] \
        [codes_against_sense $run [expr {1 << [dict get $trims bal_bits]}] [expr {1 << [dict get $trims rc_bits]}]]
} -result {0 15 {balance {2 6 10 14} rc {}}}

test bench-codes-ac-rc-swapped {two Rc bits swapped fail the sense check, though every code still moves} -body {
    set run [spice::run lin_ota_codes_ac $kit_init [faulted_cells lin_ota_rc_swap]]
    set trims [design_trims]
    list [dict get $run status] [spice::figure $run rc_phase_steps_moved] \
        [codes_against_sense $run [expr {1 << [dict get $trims bal_bits]}] [expr {1 << [dict get $trims rc_bits]}]]
} -result {0 63 {balance {} rc 32}}

test bench-codes-ac-ladder-report {the ladder figures the sizing stage prints agree with the AC run of every code} -body {
    set run [codes_ac_run]
    set ladder [report_ladder [size_report]]
    set last [dict get $ladder code]
    set largest 0.0
    for {set code 1} {$code <= $last} {incr code} {
        set step [expr {100.0 * ([spice::figure $run bal_${code}_weight] / [spice::figure $run bal_[expr {$code - 1}]_weight] - 1.0)}]
        set largest [expr {max($largest, $step)}]
    }
    # k2 within 1 % and the step within 5 % of itself. The stage prints the step to 0.01 %, which
    # is 0.6 % of it, and a factor of 2 in either is far outside.
    list [spice::near [expr {[spice::figure $run bal_0_weight] / [dict get $ladder first]}] 1.0 0.01] \
        [spice::near [expr {[spice::figure $run bal_${last}_weight] / [dict get $ladder last]}] 1.0 0.01] \
        [spice::near [expr {$largest / [dict get $ladder step_pct]}] 1.0 0.05]
} -result {ok ok ok}

# noise split

test noise-groups {every source path falls in its group, an unknown one fails} -body {
    list [lin_ota_noise::group_of m.xdut.xm.xmin1.msky130_fd_pr__nfet_01v8_lvt] \
        [lin_ota_noise::group_of xdut.xm.xrs1_1] [lin_ota_noise::group_of xdut.xn.xrbap_1] \
        [lin_ota_noise::group_of xdut.xblp.xrf_1] [lin_ota_noise::group_of xdut.xblp.xrb0_1] \
        [lin_ota_noise::group_of xdut.xrcp.xrs3_2] [lin_ota_noise::group_of load] \
        [catch {lin_ota_noise::group_of xdut.nokit_1}]
} -result {{main OTA transistors} {main OTA sense resistors} {aux divider} {aux divider} {balance ladder} {Rc network} load 1}

test noise-sum {sources that do not sum to the total fail} -body {
    set log "gain_10meg = 0.5\nonoise_spectrum = 5e-9\nonoise_rload = 3e-9\nonoise.m.xdut.xm.xmin1.msky130_fd_pr__nfet_01v8_lvt = 3e-9\n"
    lin_ota_noise::shares $log
} -returnCodes error -match glob -result {the sources sum to *}

test noise-refer {each group is referred to the input through the gain} -body {
    set log "gain_10meg = 0.5\nonoise_spectrum = 5e-9\nonoise_rload = 3e-9\nonoise_rload_thermal = 3e-9\nonoise.m.xdut.xm.xmin1.msky130_fd_pr__nfet_01v8_lvt = 4e-9\nonoise.m.xdut.xm.xmin1.msky130_fd_pr__nfet_01v8_lvt.id = 4e-9\n"
    set shares [lin_ota_noise::shares $log]
    lmap name {total load {main OTA transistors}} { format %.3g [expr {1e9 * [dict get $shares $name]}] }
} -result {10 6 8}

test noise-garbled {a missing gain or total, or a garbled source, fails} -body {
    list [catch {lin_ota_noise::shares "onoise_spectrum = 5e-9\n"} one] \
        [catch {lin_ota_noise::shares "gain_10meg = 0.5\n"} two] \
        [catch {lin_ota_noise::shares "gain_10meg = 0.5\nonoise_spectrum = 5e-9\nonoise_rload = x\n"} three] \
        $one $two $three
} -result {1 1 1 {the run printed no gain} {the run printed no total output noise} {noise source onoise_rload is not a number: 'x'}}

test noise-not-finite {a gain, total or source of nan or inf fails} -body {
    set good "gain_10meg = 0.5\nonoise_spectrum = 3e-9\nonoise_rload = 3e-9\n"
    lmap {from to} {"gain_10meg = 0.5" "gain_10meg = nan" "onoise_spectrum = 3e-9" "onoise_spectrum = inf"
            "onoise_rload = 3e-9" "onoise_rload = -nan" "onoise_rload = 3e-9" "onoise_rload = -inf"} {
        list [catch {lin_ota_noise::shares [string map [list $from $to] $good]} message] $message
    }
} -result {{1 {the run printed no gain}} {1 {the run printed no total output noise}}\
    {1 {noise source onoise_rload is not a number: '-nan'}} {1 {noise source onoise_rload is not a number: '-inf'}}}

test noise-load-hand {the load's share at tt agrees with 4kT/R through the output's own resistance} -body {
    set folder [file join $root build runs tests lin_ota_noise]
    set job [dict create name noise deck [lin_ota_noise::deck tt 8 32] collect {apply {{folder} {
        lucidgmc::runs::log $folder
    }}}]
    set log [lindex [lucidgmc::runs::batches noise [list $job] $folder 1] 0]
    regexp -line {^gain_10meg = (\S+)} $log -> gain
    set output [expr {[dict get [lin_ota_noise::shares $log] load] * $gain}]

    # 2 kOhm across the outputs, the two 9.76 kOhm sense strings in series across them, 0.5 pF
    set conductance [expr {1.0 / 2000 + 1.0 / (2 * 9756)}]
    set susceptance [expr {2 * acos(-1) * 10e6 * 0.5e-12}]
    set hand [expr {sqrt(4 * 1.380649e-23 * 300.15 / 2000) / hypot($conductance, $susceptance)}]
    spice::near [expr {$output / $hand}] 1.0 0.03
} -result ok

test noise-transistors-sizing {the main and aux OTA transistor noise at tt agrees with the sizing stage's network model} -body {
    set trims [design_trims]
    set recorded [lin_ota_bench::read_trims [file join $root design lin_ota.trims.csv] \
        [expr {1 << [dict get $trims bal_bits]}] [expr {1 << [dict get $trims rc_bits]}]]
    lassign [dict get $recorded tt] bal rc
    set chosen [report_chosen [size_report]]

    set folder [file join $root build runs tests lin_ota_noise_split]
    set job [dict create name noise deck [lin_ota_noise::deck tt $bal $rc] collect {apply {{folder} {
        lucidgmc::runs::log $folder
    }}}]
    set shares [lin_ota_noise::shares [lindex [lucidgmc::runs::batches noise [list $job] $folder 1] 0]]

    # 10 %: the model refers each OTA's own noise through the network at low frequency, and at
    # 10 MHz the gain to the main gate is already 6 % lower. A doubled noise power is 41 %.
    list [spice::near [expr {1e9 * [dict get $shares {main OTA transistors}] / [dict get $chosen main]}] 1.0 0.10] \
        [spice::near [expr {1e9 * [dict get $shares {aux OTA transistors}] / [dict get $chosen aux]}] 1.0 0.10]
} -result {ok ok}

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
