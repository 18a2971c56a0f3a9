#!/usr/bin/env tclsh
# Each planted lin_ota fault in a copy of the tree, at the five corners on the schematic, with the
# search that LIN_OTA_FORM names (rc by default, or both), or with the cancellation model (model).
# Outside CI; the copies and the table go to build/fault_study/FORM/.
#
#   tclsh benches/fault_study.tcl [FORM] [FAULT ...]

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval fault_study {
    variable faults {aux_half_width k2_ratio_high k2_ratio_low}
    variable figures {bal_best rc_best im3_dbc ref_im3_dbc im3_improvement_db transients}
}

proc fault_study::copy_tree {root copy} {
    file delete -force $copy
    file mkdir $copy
    foreach path [split [string trim [exec git -C $root ls-files]] \n] {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    file mkdir [file join $copy build]
}

# the fault's patch on a fresh copy and its netlists rebuilt, as the fault's build in signoff does
proc fault_study::plant {root copy fault} {
    copy_tree $root $copy
    exec patch -p1 -d $copy -i [file join $root tests faults $fault.patch] >@ stdout
    set here [pwd]
    cd $copy
    try {
        exec tclsh lucid-gmc netlist design/ref_ota.sizes.tcl design/lin_ota.sizes.tcl build/cells >@ stdout 2>@ stderr
    } finally {
        cd $here
    }
}

proc fault_study::run {root copy fault form} {
    plant $root $copy $fault
    set here [pwd]
    cd $copy
    try {
        # signoff sim exits 1 when a row misses, which a fault is meant to make happen
        catch {exec env LIN_OTA_FORM=$form signoff sim signoff/lin_ota.toml ota --schematic --samples 0 \
            > [file join $copy build sim.out] 2>@1}
    } finally {
        cd $here
    }
    set channel [open [file join $copy build sim.out]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "signoff sim did not finish for $fault; see [file join $copy build sim.out]"
    }
}

proc fault_study::read_corner {folder} {
    variable figures
    set channel [open [file join $folder command.log]]
    set text [read $channel]
    close $channel
    set found {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "no $name in $folder/command.log"
        }
        lappend found $value
    }
    return $found
}

# the model's lines per corner in a patched copy, which keeps its own netlists and sizes
proc fault_study::model {root copy fault} {
    plant $root $copy $fault
    set here [pwd]
    cd $copy
    try {
        set text [exec tclsh lucid-gmc model tt ss ff sf fs 2>@ stderr]
    } finally {
        cd $here
    }
    return [lsearch -all -inline -regexp [split $text \n] {^(tt|ss|ff|sf|fs) }]
}

proc fault_study::main {form faults} {
    global root
    variable figures
    set out [file join $root build fault_study $form]
    file mkdir $out
    if {$form eq "model"} {
        set lines {}
        foreach fault $faults {
            set copy [file join $out $fault]
            foreach line [model $root $copy $fault] {
                lappend lines "$fault $line"
                puts "$fault $line"
            }
        }
        set channel [open [file join $out summary.txt] w]
        puts $channel [join $lines \n]
        close $channel
        puts "fault study: wrote [file join $out summary.txt]"
        return
    }
    set rows [list "fault,corner,[join $figures ,]"]
    foreach fault $faults {
        set copy [file join $out $fault]
        run $root $copy $fault $form
        foreach corner {tt ss ff sf fs} {
            set values [read_corner [file join $copy build signoff lin_ota.sim.ota spec ota $corner]]
            lappend rows "$fault,$corner,[join $values ,]"
            puts [format "%-16s %-3s %s" $fault $corner $values]
        }
    }
    set channel [open [file join $out summary.csv] w]
    puts $channel [join $rows \n]
    close $channel
    puts "fault study: wrote [file join $out summary.csv]"
}

set form [expr {[llength $argv] > 0 ? [lindex $argv 0] : "rc"}]
set chosen [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $fault_study::faults}]
if {$form ni {rc both short fixed model}} {
    puts stderr "fault study: FORM must be rc, both, short, fixed or model"
    exit 2
}
if {[catch {fault_study::main $form $chosen} message]} {
    puts stderr "fault study: $message"
    exit 1
}
