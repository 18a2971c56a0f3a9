#!/usr/bin/env tclsh
# Runs benches/lin_ota_ref.sp and benches/lin_ota.sp for one corner or sample of signoff, at the
# balance code recorded for its process corner.
#
# signoff runs this once per corner and sample with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_PROCESS set. LIN_OTA_FORM picks the search: short (CI), rc (the full
# form's Rc search), both (both codes, and at tt every code of both lines, for the tune stage) or
# fixed (the recorded pair alone). LIN_OTA_TRIMS names another trims file. The figures go to
# stdout as "name = value".

namespace eval lin_ota_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable required {idd_ma ivcm_ua pm_deg aux_cmfb_peak_db im3_dbc ref_im3_dbc im3_improvement_db
        im3_le_m55 vn_10meg_nv bal_best rc_best transients}
    # a watchdog at signoff's own limit of a bench run; a run that meets it has failed
    variable run_seconds 1800
    variable modes {fixed 0 short 1 rc 2 both 3}
}
source [file join $lin_ota_bench::root lib lucidgmc sizes.tcl]
source [file join $lin_ota_bench::root lib lucidgmc runs.tcl]
source [file join $lin_ota_bench::root lib lucidgmc limits.tcl]
source [file join $lin_ota_bench::root lib lucidgmc trims.tcl]

# corner, bal, rc rows of a trims file as a dict of corner to {bal rc}
proc lin_ota_bench::read_trims {path bal_codes rc_codes} {
    return [dict get [lucidgmc::trims::read $path $bal_codes $rc_codes] rows]
}

# rc_bits, bal_bits and rc_middle of the sizes file's trims, with the code counts they give
proc lin_ota_bench::code_ranges {} {
    variable root
    return [lucidgmc::trims::ranges $root]
}

# The start pair: the corner's own codes, else its process's. Only the search over both codes may
# start from the middle codes, because every other form holds a recorded balance code.
proc lin_ota_bench::start_codes {recorded corner process form bal_codes rc_middle} {
    if {[dict exists $recorded $corner]} {
        return [dict get $recorded $corner]
    }
    if {[dict exists $recorded $process]} {
        return [dict get $recorded $process]
    }
    if {$form eq "both"} {
        return [list [expr {$bal_codes / 2}] $rc_middle]
    }
    error "the trims file records no codes for $corner or $process"
}

# Every "name = number" line of a run's log, each printed once, with the required ones present.
proc lin_ota_bench::figures {log {names {}}} {
    variable required
    if {$names eq {}} {
        set names $required
    }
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
    foreach name $names {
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

# The reference's deck and the lin_ota deck, each around signoff's header, so that both run at
# the corner and sample of the run. The reference takes gmc_ota and gmc_bias from the lin_ota netlist.
proc lin_ota_bench::decks {root header netlist reference {rsource 0}} {
    if {![string is double -strict $rsource] || $rsource < 0} {
        error "the source resistance must be a number of ohms of at least 0, not '$rsource'"
    }
    set decks [dict create]
    foreach {name path includes} [list \
            reference benches/lin_ota_ref.sp [list $header $netlist $reference] \
            lin_ota benches/lin_ota.sp [list $header $netlist]] {
        set channel [open [file join $root $path]]
        set body [split [read $channel] \n]
        close $channel
        set lines [list [lindex $body 0]]
        foreach include $includes {
            lappend lines ".include \"$include\""
        }
        foreach line [lrange $body 1 end] {
            lappend lines [source_line $line $rsource]
        }
        dict set decks $name [string map [list {$ROOT} $root] [join $lines \n]]
    }
    return $decks
}

# A source resistor of the decks at RSOURCE ohms. At 0 it becomes a 0 V source, because ngspice
# in its hsa mode drives a spurious current through a resistor of 0 ohms.
proc lin_ota_bench::source_line {line rsource} {
    if {![regexp {^R(\w+) (\S+) (\S+) \{\$RSOURCE\}$} $line -> name from to]} {
        return $line
    }
    if {$rsource == 0} {
        return "V$name $from $to 0"
    }
    return "R$name $from $to $rsource"
}

# The start file the deck sources, one variable a line, each as setcs for the same reason, since
# lin_root may hold capitals
proc lin_ota_bench::start_script {settings} {
    set text "*ng_script\n"
    foreach {name value} $settings {
        append text "setcs $name = $value\n"
    }
    return $text
}

# The binding rows that the short form's start pair must meet to stand alone
proc lin_ota_bench::binding {root} {
    set limits [lucidgmc::limits::read [file join $root signoff lin_ota.limits.toml]]
    return [dict create im3_most [lucidgmc::limits::bound $limits im3 max] \
        gain_least [lucidgmc::limits::bound $limits im3_improvement min]]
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
    variable modes
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set process [environment SIGNOFF_PROCESS $corner]
    set form [environment LIN_OTA_FORM short]
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {![dict exists $modes $form]} {
        error "LIN_OTA_FORM must be short, rc, both or fixed, not '$form'"
    }
    set trims_path [environment LIN_OTA_TRIMS [file join $root design lin_ota.trims.csv]]

    set trims [code_ranges]
    set rc_codes [dict get $trims rc_codes]
    set bal_codes [dict get $trims bal_codes]
    set binding [binding $root]

    set recorded [read_trims $trims_path $bal_codes $rc_codes]
    lassign [start_codes $recorded $corner $process $form $bal_codes [dict get $trims rc_middle]] bal_start rc_start
    set sweep [expr {$form eq "both" && $corner eq "tt" && $sample eq "" ? 1 : 0}]

    # ref_ota is no part of lin_ota, so its own cell comes from the rebuilt netlists. Its subcells
    # are the same gmc_ota and gmc_bias as lin_ota's.
    set reference [file join $root build cells ref_ota.spice]
    if {![file readable $reference]} {
        error "cannot read $reference"
    }
    set rsource [environment SIGNOFF_RSOURCE 0]
    set decks [decks $root $header $netlist $reference $rsource]

    # one thread; signoff's own init when it gives one
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
        set ::env(SPICE_USERINIT_DIR) $folder
    }
    set started [clock milliseconds]

    # the reference, once
    set reference_folder [file join $folder reference]
    file mkdir $reference_folder
    set channel [open [file join $reference_folder run.sp] w]
    puts -nonewline $channel [dict get $decks reference]
    close $channel
    set reference_log [simulate $reference_folder]
    set reference_figures [figures $reference_log {ref_im3_dbc ref_floor_dbc}]
    if {[regexp -all -line {^Using KLU as Direct Linear Solver} $reference_log] != 1} {
        error "the reference's transient did not run on KLU"
    }

    # the lin_ota deck and its start file
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [dict get $decks lin_ota]
    close $channel
    set channel [open [file join $folder lin_ota_start.ctl] w]
    puts -nonewline $channel [start_script [list lin_root $root lin_mode [dict get $modes $form] lin_sweep $sweep \
        lin_bal_start $bal_start lin_rc_start $rc_start \
        lin_bal_bits [dict get $trims bal_bits] lin_rc_bits [dict get $trims rc_bits] \
        lin_bal_codes $bal_codes lin_rc_codes $rc_codes \
        lin_ref_im3 [dict get $reference_figures ref_im3_dbc] \
        lin_im3_most [dict get $binding im3_most] lin_gain_least [dict get $binding gain_least]]]
    close $channel

    set log [simulate $folder]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set figures [figures $log]
    set klu [klu_transients $log $figures]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "ref_floor_dbc = [dict get $reference_figures ref_floor_dbc]"
    puts "rsource_ohm = $rsource"
    puts "klu_transients = $klu"
    puts [format "deck_s = %.1f" $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch lin_ota_bench::main message]} {
        puts stderr "lin_ota bench: $message"
        exit 1
    }
}
