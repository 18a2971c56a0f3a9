#!/usr/bin/env tclsh
# Runs benches/lin_ota.sp for one corner or sample of signoff, from the codes recorded for it.
#
# signoff runs this once per corner and sample with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_PROCESS set. LIN_OTA_FORM=full runs the full search (outside CI), and
# at tt also every balance code and every Rc code; LIN_OTA_FORM=fixed runs the recorded pair alone.
# LIN_OTA_TRIMS names another trims file. The figures go to stdout as "name = value".

namespace eval lin_ota_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable required {idd_ma ivcm_ua pm_deg aux_cmfb_peak_db im3_dbc ref_im3_dbc im3_improvement_db
        im3_le_m55 vn_10meg_nv bal_best rc_best transients}
    # a watchdog at signoff's own limit of a bench run; a run that meets it has failed
    variable run_seconds 1800
}
source [file join $lin_ota_bench::root lib lucidgmc sizes.tcl]
source [file join $lin_ota_bench::root lib lucidgmc runs.tcl]

# corner, bal, rc rows of a trims file as a dict of corner to {bal rc}
proc lin_ota_bench::read_trims {path bal_codes rc_codes} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    set header 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {!$header} {
            if {[lrange $fields 0 2] ne {corner bal rc}} {
                error "$path: the first row must name corner, bal and rc"
            }
            set header 1
            continue
        }
        lassign $fields corner bal rc
        if {![regexp {^[a-z0-9_]+$} $corner] || ![string is integer -strict $bal] || ![string is integer -strict $rc]
                || $bal < 0 || $bal >= $bal_codes || $rc < 0 || $rc >= $rc_codes} {
            error "$path: garbled row '$line'"
        }
        if {[dict exists $rows $corner]} {
            error "$path: corner $corner is recorded twice"
        }
        dict set rows $corner [list $bal $rc]
    }
    if {!$header} {
        error "$path: no header row"
    }
    return $rows
}

# rc_bits, bal_bits and rc_middle of the sizes file's trims, with the code counts they give
proc lin_ota_bench::code_ranges {} {
    variable root
    set trims [lindex [lucidgmc::read_settings bench [file join $root design lin_ota.sizes.tcl] trims] 0]
    foreach key {rc_bits bal_bits rc_middle} {
        if {![dict exists $trims $key] || ![string is integer -strict [dict get $trims $key]]} {
            error "design/lin_ota.sizes.tcl: trims has no whole number $key"
        }
    }
    dict set trims rc_codes [expr {1 << [dict get $trims rc_bits]}]
    dict set trims bal_codes [expr {1 << [dict get $trims bal_bits]}]
    return $trims
}

# The start pair: the corner's own codes, else its process's. Only the full form may start from
# the middle codes, because the short form must begin where a search has been.
proc lin_ota_bench::start_codes {recorded corner process form bal_codes rc_middle} {
    if {[dict exists $recorded $corner]} {
        return [dict get $recorded $corner]
    }
    if {[dict exists $recorded $process]} {
        return [dict get $recorded $process]
    }
    if {$form eq "full"} {
        return [list [expr {$bal_codes / 2}] $rc_middle]
    }
    error "the trims file records no codes for $corner or $process"
}

# Every "name = number" line of a run's log, each printed once, with the required ones present.
proc lin_ota_bench::figures {log} {
    variable required
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![lucidgmc::runs::finite $value]} {
                error "figure $name is not a number: '$value'"
            }
            if {[dict exists $figures $name]} {
                error "figure $name is printed twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
    }
    return $figures
}

# Transients that ran on KLU, which must be every one of them
proc lin_ota_bench::klu_transients {log figures} {
    set klu [regexp -all -line {^Using KLU as Direct Linear Solver} $log]
    if {$klu != [dict get $figures transients]} {
        error "[dict get $figures transients] transients ran but $klu of them on KLU"
    }
    return $klu
}

# Run ngspice on run.sp in FOLDER and return the text of its run.log. ngspice exits 0 after many
# of its own errors (an alter of a source the deck does not hold, for one), so the log is read
# for them as the batch runs read theirs.
proc lin_ota_bench::simulate {folder} {
    variable run_seconds
    set trouble [lucidgmc::runs::problem $folder [lucidgmc::runs::run_here $folder $run_seconds]]
    if {$trouble ne ""} {
        error "ngspice failed in $folder: $trouble"
    }
    return [lucidgmc::runs::log $folder]
}

proc lin_ota_bench::environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

proc lin_ota_bench::main {} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set process [environment SIGNOFF_PROCESS $corner]
    set form [environment LIN_OTA_FORM short]
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {$form ni {short full fixed}} {
        error "LIN_OTA_FORM must be short, full or fixed, not '$form'"
    }
    set trims_path [environment LIN_OTA_TRIMS [file join $root design lin_ota.trims.csv]]

    set trims [code_ranges]
    set rc_codes [dict get $trims rc_codes]
    set bal_codes [dict get $trims bal_codes]

    # start pair; a mismatch sample of the short form runs that pair alone
    set recorded [read_trims $trims_path $bal_codes $rc_codes]
    lassign [start_codes $recorded $corner $process $form $bal_codes [dict get $trims rc_middle]] bal_start rc_start
    set sweep [expr {$form eq "full" && $process eq "tt" && $sample eq "" ? 1 : 0}]
    set fixed [expr {$form eq "fixed" || ($form eq "short" && $sample ne "") ? 1 : 0}]

    # ref_ota is no part of lin_ota, so its own cell comes from the rebuilt netlists. Its subcells
    # are the same gmc_ota and gmc_bias as lin_ota's.
    set reference [file join $root build cells ref_ota.spice]
    if {![file readable $reference]} {
        error "cannot read $reference"
    }

    # the run's deck and its start file
    set channel [open [file join $root benches lin_ota.sp]]
    set body [split [read $channel] \n]
    close $channel
    set deck [string map [list {$ROOT} $root] [join [list [lindex $body 0] ".include \"$header\"" \
        ".include \"$netlist\"" ".include \"$reference\"" {*}[lrange $body 1 end]] \n]]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set channel [open [file join $folder lin_ota_start.ctl] w]
    puts $channel "*ng_script"
    foreach {name value} [list lin_root $root lin_full [expr {$form eq "full"}] lin_fixed $fixed \
            lin_sweep $sweep lin_bal_start $bal_start lin_rc_start $rc_start \
            lin_bal_bits [dict get $trims bal_bits] lin_rc_bits [dict get $trims rc_bits] \
            lin_bal_codes $bal_codes lin_rc_codes $rc_codes] {
        puts $channel "set $name = $value"
    }
    close $channel

    # one thread; signoff's own init when it gives one
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
        set ::env(SPICE_USERINIT_DIR) $folder
    }

    set started [clock milliseconds]
    set log [simulate $folder]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set figures [figures $log]
    set klu [klu_transients $log $figures]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "klu_transients = $klu"
    puts [format "deck_s = %.1f" $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch lin_ota_bench::main message]} {
        puts stderr "lin_ota bench: $message"
        exit 1
    }
}
