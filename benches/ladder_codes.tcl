#!/usr/bin/env tclsh
# The ladders at every code from one AC run at 10 MHz each: the aux gate's share of the input at
# every balance code, and the Rc branch's resistance at every Rc code.
#
#   tclsh benches/ladder_codes.tcl balance|rc      (a signoff command bench, cell bal_ladder or rc_ladder)

namespace eval ladder_codes {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 10e6
    variable run_seconds 600
}
source [file join $ladder_codes::root lib lucidgmc sizes.tcl]
source [file join $ladder_codes::root lib lucidgmc runs.tcl]

# The trims line of the sizes file and the balance spec's largest step
proc ladder_codes::limits {root} {
    set sizes_path [file join $root design lin_ota.sizes.tcl]
    set trims [lindex [lucidgmc::read_settings ladders $sizes_path trims] 0]
    foreach key {rc_bits rc_middle rc_nominal_ohm bal_bits bal_k2_first bal_k2_last} {
        if {![dict exists $trims $key] || ![string is double -strict [dict get $trims $key]]} {
            error "ladders: $sizes_path: trims has no $key"
        }
    }
    set spec [lindex [lucidgmc::read_settings ladders [file join $root specs lin_ota.tcl] spec] 0]
    foreach {part key} {balance step_most rc lsb} {
        if {![dict exists $spec trims $part $key] || ![string is double -strict [dict get $spec trims $part $key]]} {
            error "ladders: specs/lin_ota.tcl: trims $part has no $key"
        }
        dict set trims ${part}_$key [dict get $spec trims $part $key]
    }
    return $trims
}

# Gate levels of CODE, bit 0 first, as the nets VDD and VSS
proc ladder_codes::gates {code bits} {
    set nets {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nets [expr {($code >> $bit) & 1 ? "VDD" : "VSS"}]
    }
    return $nets
}

# One ladder per code beside the others. The balance ladders hang on the P side of a network of
# their own with INN at VCM, so the aux gate ap sees the divider and the ladder as in lin_ota.
proc ladder_codes::deck {mode header netlist network limits frequency} {
    set lines [list "* $mode ladder at every code, one AC point" ".include \"$header\"" ".include \"$netlist\""]
    if {$mode eq "balance"} {
        lappend lines ".include \"$network\""
    }
    lappend lines "Vdd VDD 0 {vdd}" "Vss VSS 0 0" "Vcm VCM 0 0.9"
    set prints {}
    if {$mode eq "balance"} {
        set bits [dict get $limits bal_bits]
        lappend lines "Vin IN 0 dc 0.9 ac 1"
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            lappend lines "XN$code IN VCM VCM VSS tp$code tn$code mp$code mn$code xp$code xn$code a$code an$code lin_net"
            lappend lines "XL$code a$code IN VCM VDD VSS [gates $code $bits] bal_ladder"
            lappend prints "let bal_${code}_share = mag(v(a$code))" "print bal_${code}_share"
        }
    } else {
        set bits [dict get $limits rc_bits]
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            lappend lines "Vt$code t$code 0 dc 0 ac 1"
            lappend lines "XL$code t$code VSS [gates $code $bits] rc_ladder"
            lappend prints "let rc_${code}_ohm = real(-1 / i(vt$code))" "print rc_${code}_ohm"
        }
    }
    lappend lines ".control" "ac lin 1 $frequency $frequency" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every NAME_CODE_SUFFIX figure of the log, CODES of them, in code order
proc ladder_codes::series {log name suffix codes} {
    set values {}
    for {set code 0} {$code < $codes} {incr code} {
        set found [regexp -all -inline -line "^${name}_${code}_$suffix = (\\S+)\\s*\$" $log]
        if {[llength $found] != 2} {
            error "ladders: ${name}_${code}_$suffix printed [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![lucidgmc::runs::finite $value] || $value <= 0} {
            error "ladders: ${name}_${code}_$suffix is not a positive number: '$value'"
        }
        lappend values $value
    }
    return $values
}

# Steps between neighbouring codes as percent of SCALE (or of the code before when SCALE is
# empty), signed so that the ladder's own sense is positive: least and largest, and the code of each
proc ladder_codes::steps {values sense {scale {}}} {
    set least {}
    set largest {}
    for {set code 1} {$code < [llength $values]} {incr code} {
        set before [lindex $values [expr {$code - 1}]]
        set base [expr {$scale eq {} ? $before : $scale}]
        set step [expr {100.0 * $sense * ([lindex $values $code] - $before) / double($base)}]
        if {$least eq {} || $step < [lindex $least 0]} { set least [list $step $code] }
        if {$largest eq {} || $step > [lindex $largest 0]} { set largest [list $step $code] }
    }
    if {$least eq {}} {
        error "ladders: fewer than two codes"
    }
    return [list $least $largest]
}

# Figures of the balance ladder: the shares at the ends against the sizes file's k2, the steps
proc ladder_codes::balance_figures {log limits} {
    set codes [expr {1 << [dict get $limits bal_bits]}]
    set shares [series $log bal share $codes]
    lassign [steps $shares 1] least largest
    set first [expr {100.0 * (double([lindex $shares 0]) / [dict get $limits bal_k2_first] - 1.0)}]
    set last [expr {100.0 * (double([lindex $shares end]) / [dict get $limits bal_k2_last] - 1.0)}]
    return [dict create bal_first_error_pct $first bal_last_error_pct $last \
        bal_end_error_pct [expr {max(abs($first), abs($last))}] \
        bal_step_least_pct [lindex $least 0] bal_step_least_code [lindex $least 1] \
        bal_step_most_pct [lindex $largest 0] bal_step_most_code [lindex $largest 1] \
        bal_step_limit_pct [expr {100.0 * [dict get $limits balance_step_most]}]]
}

# Figures of the Rc ladder: the middle code against the nominal, and the steps in the nominal's
# percent, where a higher code shortens Rc
proc ladder_codes::rc_figures {log limits} {
    set codes [expr {1 << [dict get $limits rc_bits]}]
    set ohms [series $log rc ohm $codes]
    set nominal [dict get $limits rc_nominal_ohm]
    lassign [steps $ohms -1 $nominal] least largest
    set middle [lindex $ohms [dict get $limits rc_middle]]
    return [dict create rc_middle_ohm $middle rc_middle_error_pct [expr {100.0 * (double($middle) / $nominal - 1.0)}] \
        rc_step_least_pct [lindex $least 0] rc_step_least_code [lindex $least 1] \
        rc_step_most_pct [lindex $largest 0] rc_step_most_code [lindex $largest 1] \
        rc_lsb_pct [expr {100.0 * [dict get $limits rc_lsb]}]]
}

proc ladder_codes::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ladder_codes::main {argv} {
    variable root
    variable frequency
    variable run_seconds
    set mode [lindex $argv 0]
    if {[llength $argv] != 1 || $mode ni {balance rc}} {
        error "usage: tclsh benches/ladder_codes.tcl balance|rc"
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set limits [limits $root]
    set network [file join $root build cells lin_net.spice]
    if {$mode eq "balance" && ![file readable $network]} {
        error "cannot read $network"
    }

    # one thread; signoff's own init when it gives one
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
        set ::env(SPICE_USERINIT_DIR) $folder
    }

    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [deck $mode $header $netlist $network $limits $frequency]
    close $channel
    set trouble [lucidgmc::runs::problem $folder [lucidgmc::runs::run_here $folder $run_seconds]]
    if {$trouble ne ""} {
        error "ngspice failed in $folder: $trouble"
    }
    set log [lucidgmc::runs::log $folder]
    set figures [expr {$mode eq "balance" ? [balance_figures $log $limits] : [rc_figures $log $limits]}]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ladder_codes::main $argv} message]} {
        puts stderr "ladder_codes: $message"
        exit 1
    }
}
