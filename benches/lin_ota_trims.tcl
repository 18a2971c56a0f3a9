#!/usr/bin/env tclsh
# Writes design/lin_ota.trims.csv from the runs of `make lin-full` (LIN_OTA_FORM=both) in FOLDER,
# one folder per corner, each holding the lin_ota deck's run.log. DIGEST is the sources' digest
# taken before the runs, which must still hold.
#
#   tclsh benches/lin_ota_trims.tcl --digest
#   tclsh benches/lin_ota_trims.tcl FOLDER DIGEST [TABLE]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lucidgmc sizes.tcl]
source [file join $root lib lucidgmc runs.tcl]
source [file join $root lib lucidgmc limits.tcl]
source [file join $root lib lucidgmc trims.tcl]
source [file join $root benches lin_ota.tcl]

namespace eval lin_ota_trims {}

proc lin_ota_trims::rows {folder bal_codes rc_codes} {
    set rows [dict create]
    foreach corner $lucidgmc::trims::corners {
        set log_path [file join $folder $corner run.log]
        if {![file readable $log_path]} {
            error "no run of $corner in $folder"
        }
        set log [lucidgmc::runs::log [file join $folder $corner]]
        if {![regexp -line {^transients = \d+} $log]} {
            error "the run of $corner did not finish its search"
        }
        set pairs [lucidgmc::trims::pairs $log]
        foreach pair $pairs {
            lassign $pair bal rc
            if {$bal >= $bal_codes || $rc >= $rc_codes} {
                error "$corner: pair $bal, $rc lies outside the ranges"
            }
        }
        dict set rows $corner [lucidgmc::trims::pick $pairs $bal_codes $rc_codes]
    }
    return $rows
}

proc lin_ota_trims::main {folder before table} {
    global root
    set digest [lucidgmc::trims::digest $root]
    if {$digest ne $before} {
        error "the sources changed while the codes were searched; run make lin-full again"
    }
    set ranges [lin_ota_bench::code_ranges]
    set rows [rows $folder [dict get $ranges bal_codes] [dict get $ranges rc_codes]]
    set text [lucidgmc::trims::format_table $rows design/lin_ota.sizes.tcl $digest \
        "benches/lin_ota_trims.tcl (make lin-full)"]
    set channel [open $table w]
    puts -nonewline $channel $text
    close $channel
    dict for {corner row} $rows {
        puts "trims: $corner balance [lindex $row 0], Rc [lindex $row 1], [lindex $row 2] dBc"
    }
    puts "trims: wrote $table"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "--digest"} {
        puts [lucidgmc::trims::digest $root]
        exit 0
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh benches/lin_ota_trims.tcl --digest | FOLDER DIGEST \[TABLE\]"
        exit 2
    }
    set table [expr {[llength $argv] == 3 ? [lindex $argv 2] : [file join $root design lin_ota.trims.csv]}]
    if {[catch {lin_ota_trims::main [lindex $argv 0] [lindex $argv 1] $table} message]} {
        puts stderr "lin_ota trims: $message"
        exit 1
    }
}
