package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
source [file join $root lib lucidgmc charts.tcl]

# ngspice lowercases every set line it reads, so a path handed on through a variable must still
# find its files when the checkout lies under a folder whose name holds capitals.
set tree [file join $root build runs UPcase Tree]

# what one run of the lin_ota bench and the sweep stub read, copied once under the capitals
proc capital_tree {} {
    global root tree copied
    if {[info exists copied]} {
        return
    }
    file delete -force $tree
    file mkdir [file join $tree build] [file join $tree tests cases]
    foreach folder {benches lib design signoff} {
        file copy [file join $root $folder] $tree
    }
    if {[glob -nocomplain [file join $root build cells *.spice]] eq {}} {
        error "no netlists in build/cells"
    }
    file copy [file join $root build cells] [file join $tree build]
    foreach name {sweep_stub.sp twotone_cubic.inc} {
        file copy [file join $root tests cases $name] [file join $tree tests cases]
    }
    set copied 1
}

# The runner of the copy at tt in the fixed form, on the schematic netlists as signoff gives them
proc capital_bench {} {
    global tree
    capital_tree
    set folder [file join $tree build runs bench]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib \"[lucidgmc::charts::library sky130A]\" tt\n.temp 27\n.param vdd=1.8"
    close $channel
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach cell {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota} {
        set source [open [file join $tree build cells $cell.spice]]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set environment [list SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt LIN_OTA_FORM=fixed SPICE_USERINIT_DIR=]
    set status [catch {exec env {*}$environment tclsh [file join $tree benches lin_ota.tcl] 2>@1} output]
    set logs ""
    foreach path [list [file join $folder run.log] [file join $folder reference run.log]] {
        if {[file readable $path]} {
            set channel [open $path]
            append logs [read $channel]
            close $channel
        }
    }
    return [dict create status $status output $output logs $logs]
}

test path-capitals-bench {the lin_ota bench in its fixed form runs at tt from a path with capitals} -body {
    set run [capital_bench]
    set lost [regexp -all -inline -line {^.*No such file or directory.*$} "[dict get $run output]\n[dict get $run logs]"]
    if {[dict get $run status] != 0 || $lost ne {}} {
        return [list [dict get $run status] $lost]
    }
    list [dict get $run status] $lost [spice::figure $run transients] [spice::figure $run klu_transients] \
        [lmap name {idd_ma pm_deg bal_best rc_best im3_dbc ref_im3_dbc vn_10meg_nv} {
            lucidgmc::runs::finite [spice::figure $run $name]
        }]
} -result {0 {} 1 1 {1 1 1 1 1 1 1}}

test path-capitals-sweep {benches/sweep.ctl finds its scripts through sweep_root from a path with capitals} -body {
    capital_tree
    set folder [file join $tree build runs sweep_stub]
    set channel [open [file join $tree tests cases sweep_stub.sp]]
    set deck [string map [list {$ROOT} $tree] [read $channel]]
    close $channel
    lucidgmc::runs::prepare $folder $deck
    set status [lucidgmc::runs::run_here $folder 300]
    set log [lucidgmc::runs::log $folder]
    set lost [regexp -all -inline -line {^.*No such file or directory.*$} $log]
    if {$status != 0 || $lost ne {}} {
        return [list $status $lost]
    }
    set run [dict create status $status output $log]
    list $status $lost \
        [lmap name {im3_dbc ref_im3_dbc drive_floor_dbc im3_later_dbc} {
            lucidgmc::runs::finite [spice::figure $run $name]
        }]
} -result {0 {} {1 1 1 1}}

cleanupTests
