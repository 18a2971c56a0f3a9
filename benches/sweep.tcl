#!/usr/bin/env tclsh
# Swing sweep of lin_ota beside ref_ota at tt on the schematic, at the codes recorded for tt

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable cells {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota ref_ota}

    # Vpp differential at 10 and 11 MHz, and tone pairs in MHz at the standard 0.2 Vpp
    variable amplitudes {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8}
    variable pairs {{2 3} {5 6} {10 11} {15 16} {20 21} {29 30}}
    variable standard_vpp 0.2
    variable standard_pair {10 11}

    variable figures {im3_dbc ref_im3_dbc floor_dbc ref_floor_dbc drive_floor_dbc im3_later_dbc
        ref_im3_later_dbc}
    # most change of either IM3 between the testbench's window and the later one, in dB
    variable settled_db 0.05

    # our own goals over the amplitude sweep, recorded and gating nothing
    variable goals {
        {figure improvement sense min limit 10 up_to 0.4 unit dB label "improvement over ref_ota"}
        {figure im3 sense max limit -58 up_to 0.3 unit dBc label "lin_ota IM3"}
    }
}
source [file join $sweep::root lib lucidgmc runs.tcl]
source [file join $sweep::root lib lucidgmc charts.tcl]
source [file join $sweep::root benches lin_ota.tcl]

# every point of both sweeps, each with its tones, its bins and its own run folder
proc sweep::plan {} {
    variable amplitudes
    variable pairs
    variable standard_vpp
    variable standard_pair
    set points {}
    foreach vpp $amplitudes {
        lassign $standard_pair low high
        lappend points [dict create sweep amplitude value $vpp vpp $vpp low $low high $high \
            name amplitude_$vpp]
    }
    foreach pair $pairs {
        lassign $pair low high
        lappend points [dict create sweep frequency value $low vpp $standard_vpp low $low high $high \
            name frequency_${low}_$high]
    }
    return $points
}

# 1 when a product p*f1 + q*f2 of odd order below ORDER lands on BIN
proc sweep::odd_product {low high bin order} {
    set most [expr {$order - 1}]
    for {set p -$most} {$p <= $most} {incr p} {
        set left [expr {$most - abs($p)}]
        for {set q -$left} {$q <= $left} {incr q} {
            if {(abs($p) + abs($q)) % 2 == 1 && abs($p * $low + $q * $high) == $bin} {
                return 1
            }
        }
    }
    return 0
}

# The four bins nearest the tones on which no odd-order product below ninth order lands, which
# gives twotone.ctl's own 5, 6, 15 and 16 for 10 and 11 MHz. Even orders may share a floor bin,
# because both cells and the drive are symmetric, so they cancel in the differential output.
proc sweep::floor_bins {low high} {
    set taken [list [expr {2 * $low - $high}] $low $high [expr {2 * $high - $low}]]
    set candidates {}
    for {set bin 1} {$bin <= 511} {incr bin} {
        if {$bin in $taken || [odd_product $low $high $bin 9]} continue
        lappend candidates [list [expr {min(abs($bin - $low), abs($bin - $high))}] $bin]
    }
    if {[llength $candidates] < 4} {
        error "tones at $low and $high MHz leave no four floor bins"
    }
    set nearest [lrange [lsort -integer -index 0 $candidates] 0 3]
    return [lsort -integer [lmap candidate $nearest { lindex $candidate 1 }]]
}

proc sweep::deck {point bal rc ranges} {
    variable root
    variable corner
    variable cells
    set channel [open [file join $root benches sweep.sp]]
    set template [read $channel]
    close $channel
    if {[llength [regexp -all -inline {\$POINT} $template]] != 1} {
        error "benches/sweep.sp must hold \$POINT exactly once"
    }
    set lines [split $template \n]

    set head [list [lindex $lines 0] ".lib \"[lucidgmc::charts::library sky130A]\" $corner" ".temp 27" \
        ".param vdd=1.8"]
    foreach cell $cells {
        lappend head ".include \"[file join $root build cells $cell.spice]\""
    }
    dict with point {
        lappend head [format ".param tone_peak=%.6g tone_low=%.6g tone_high=%.6g" [expr {$vpp / 4.0}] \
            [expr {$low * 1e6}] [expr {$high * 1e6}]]
        # setcs, because set would lowercase a root that holds capitals
        set settings [list "setcs sweep_root = $root" \
            "set lin_bal_bits = [dict get $ranges bal_bits]" "set lin_rc_bits = [dict get $ranges rc_bits]" \
            "let lin_bal = $bal" "let lin_rc = $rc" \
            "set sweep_low_bin = $low" "set sweep_high_bin = $high" \
            "set sweep_floor_bins = ( [floor_bins $low $high] )"]
    }
    set body [string map [list {$ROOT} $root {$POINT} [join $settings \n]] [join [lrange $lines 1 end] \n]]
    return "[join $head \n]\n$body"
}

# The figures of one run's log. A line that starts with one of our names must read
# "name = number", with a finite number, and each name must be printed exactly once.
proc sweep::figures {log} {
    variable figures
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=} $line -> name] || $name ni $figures} continue
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            error "garbled line '$line'"
        }
        if {![lucidgmc::runs::finite $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "the run printed no $name"
        }
    }
    return $found
}

# Both cells must give the same IM3 in the later window, to within settled_db.
proc sweep::settled {found} {
    variable settled_db
    foreach {cell now later} {lin_ota im3_dbc im3_later_dbc ref_ota ref_im3_dbc ref_im3_later_dbc} {
        set change [expr {abs([dict get $found $later] - [dict get $found $now])}]
        if {$change > $settled_db} {
            error [format "%s has not settled: its IM3 moves by %.3f dB a microsecond later" $cell $change]
        }
    }
}

proc sweep::collect {folder} {
    set log [lucidgmc::runs::log $folder]
    set found [figures $log]
    lin_ota_bench::klu_transients $log {transients 2}
    settled $found
    return $found
}

# One point's result from its plan entry and its figures, improvement = ref minus lin
proc sweep::result {point found} {
    set im3 [dict get $found im3_dbc]
    set ref [dict get $found ref_im3_dbc]
    return [dict create sweep [dict get $point sweep] value [dict get $point value] \
        low [dict get $point low] high [dict get $point high] vpp [dict get $point vpp] \
        im3 $im3 ref_im3 $ref improvement [expr {$ref - $im3}] \
        floor [dict get $found floor_dbc] ref_floor [dict get $found ref_floor_dbc]]
}

# The worst amplitude point of GOAL up to its last amplitude, and whether the goal is met there.
# Every amplitude of AMPLITUDES up to that one must be among RESULTS, exactly once.
proc sweep::goal {goal results amplitudes} {
    set figure [dict get $goal figure]
    set up_to [dict get $goal up_to]
    set limit [dict get $goal limit]
    set sense [dict get $goal sense]
    if {$sense ni {min max}} {
        error "goal sense must be min or max, not '$sense'"
    }

    set counted {}
    foreach result $results {
        if {[dict get $result sweep] ne "amplitude" || [dict get $result value] > $up_to + 1e-9} continue
        lappend counted $result
    }
    foreach vpp $amplitudes {
        if {$vpp > $up_to + 1e-9} continue
        set count 0
        foreach result $counted {
            if {abs([dict get $result value] - $vpp) < 1e-9} { incr count }
        }
        if {$count == 0} {
            error "the sweep has no point at $vpp Vpp"
        }
        if {$count > 1} {
            error "the sweep has $count points at $vpp Vpp"
        }
    }
    if {$counted eq {}} {
        error "the sweep has no point up to $up_to Vpp"
    }

    set worst [lindex $counted 0]
    foreach result [lrange $counted 1 end] {
        set value [dict get $result $figure]
        if {($sense eq "min" && $value < [dict get $worst $figure])
                || ($sense eq "max" && $value > [dict get $worst $figure])} {
            set worst $result
        }
    }
    set value [dict get $worst $figure]
    set met [expr {$sense eq "min" ? $value >= $limit : $value <= $limit}]
    return [dict create met $met value $value at [dict get $worst value]]
}

proc sweep::describe {result} {
    if {[dict get $result sweep] eq "amplitude"} {
        return [format "%.2f Vpp" [dict get $result value]]
    }
    return [format "%d/%d MHz" [dict get $result low] [dict get $result high]]
}

proc sweep::goal_line {goal outcome} {
    set unit [dict get $goal unit]
    set bound [expr {[dict get $goal sense] eq "min" ? "at least" : "at most"}]
    set worst [expr {[dict get $goal sense] eq "min" ? "least" : "highest"}]
    format "goal: %s %s %g %s up to %g Vpp: %s, %s %.2f %s at %.2f Vpp" [dict get $goal label] $bound \
        [dict get $goal limit] $unit [dict get $goal up_to] [expr {[dict get $outcome met] ? "met" : "missed"}] \
        $worst [dict get $outcome value] $unit [dict get $outcome at]
}

proc sweep::write_csv {path sweep results} {
    set channel [open $path w]
    puts $channel "# written by benches/sweep.tcl (make sweep)"
    puts $channel [expr {$sweep eq "amplitude" ? "vpp" : "low_mhz,high_mhz"}],[join {lin_im3_dbc ref_im3_dbc
        improvement_db lin_floor_dbc ref_floor_dbc} ,]
    foreach result $results {
        if {[dict get $result sweep] ne $sweep} continue
        set where [expr {$sweep eq "amplitude" ? [dict get $result value]
            : "[dict get $result low],[dict get $result high]"}]
        puts $channel [join [list $where [dict get $result im3] [dict get $result ref_im3] \
            [format %.4f [dict get $result improvement]] [dict get $result floor] \
            [dict get $result ref_floor]] ,]
    }
    close $channel
}

proc sweep::plot {folder doc} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set pngs [list [file join $doc sweep_amplitude.png] [file join $doc sweep_frequency.png]]
    foreach png $pngs { file delete $png }
    set settings [format "amplitude_csv='%s'; frequency_csv='%s'; amplitude_png='%s'; frequency_png='%s'" \
        [file join $folder amplitude.csv] [file join $folder frequency.csv] {*}$pngs]
    if {[catch {exec gnuplot -e $settings [file join $root benches sweep.gp] 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    foreach png $pngs {
        if {![file exists $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
    }
    return $pngs
}

proc sweep::workers {} {
    if {![info exists ::env(SWEEP_WORKERS)] || $::env(SWEEP_WORKERS) eq ""} {
        return [lucidgmc::runs::cores]
    }
    set count $::env(SWEEP_WORKERS)
    if {![string is integer -strict $count] || $count < 1} {
        error "SWEEP_WORKERS must be a whole number of at least 1, not '$count'"
    }
    return $count
}

proc sweep::main {} {
    variable root
    variable corner
    variable cells
    variable amplitudes
    variable goals
    set started [clock milliseconds]

    # codes recorded for tt
    set ranges [lin_ota_bench::code_ranges]
    set recorded [lin_ota_bench::read_trims [file join $root design lin_ota.trims.csv] \
        [dict get $ranges bal_codes] [dict get $ranges rc_codes]]
    if {![dict exists $recorded $corner]} {
        error "design/lin_ota.trims.csv records no codes for $corner"
    }
    lassign [dict get $recorded $corner] bal rc
    foreach cell $cells {
        if {![file readable [file join $root build cells $cell.spice]]} {
            error "no build/cells/$cell.spice; make cells writes it"
        }
    }
    set workers [workers]
    puts "sweep: lin_ota at balance $bal and Rc $rc beside ref_ota at $corner, $workers workers"

    # runs
    set points [plan]
    set jobs {}
    foreach point $points {
        lappend jobs [dict create name [dict get $point name] deck [deck $point $bal $rc $ranges] \
            folder [file join $root build runs sweep [dict get $point name]] collect sweep::collect]
    }
    set found [lucidgmc::runs::batches sweep $jobs [file join $root build runs sweep] $workers]
    set results [lmap point $points printed $found { result $point $printed }]

    # table
    puts [format "%-10s %-10s %18s %18s %17s" sweep point "lin_ota IM3 (dBc)" "ref_ota IM3 (dBc)" \
        "improvement (dB)"]
    foreach result $results {
        puts [format "%-10s %-10s %18.2f %18.2f %17.2f" [dict get $result sweep] [describe $result] \
            [dict get $result im3] [dict get $result ref_im3] [dict get $result improvement]]
    }

    set folder [file join $root build sweep]
    file mkdir $folder
    write_csv [file join $folder amplitude.csv] amplitude $results
    write_csv [file join $folder frequency.csv] frequency $results

    # goals
    foreach goal $goals {
        puts [goal_line $goal [goal $goal $results $amplitudes]]
    }

    foreach png [plot $folder [file join $root doc]] {
        puts "sweep: drew [file join doc [file tail $png]]"
    }
    puts [format "sweep: %d runs in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sweep::main message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
