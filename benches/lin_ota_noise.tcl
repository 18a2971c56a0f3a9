#!/usr/bin/env tclsh
# Noise split of lin_ota at 10 MHz on the schematic: every device's share of the input-referred
# noise from ngspice's own per-device noise, summed by group.
#
#   tclsh benches/lin_ota_noise.tcl CORNER BAL RC [FOLDER]

namespace eval lin_ota_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # group of each noise source, by the start of its instance path, the first match counting
    variable groups {
        {main OTA transistors}      {m.xdut.xm.}
        {main OTA sense resistors}  {xdut.xm.}
        {aux OTA transistors}       {m.xdut.xa.}
        {aux OTA sense resistors}   {xdut.xa.}
        {bias}                      {m.xdut.xb. xdut.xb.}
        {R1}                        {xdut.xn.xr1}
        {R2}                        {xdut.xn.xr2}
        {R to VCM}                  {xdut.xn.xrx}
        {aux divider}               {xdut.xn.xrt xdut.xn.xrb xdut.xblp.xrf xdut.xbln.xrf}
        {balance ladder}            {xdut.xbl m.xdut.xbl}
        {Rc network}                {xdut.xrc m.xdut.xrc}
        {load}                      {load}
    }
}
source [file join $lin_ota_noise::root lib lucidgmc sizes.tcl]
source [file join $lin_ota_noise::root lib lucidgmc runs.tcl]
source [file join $lin_ota_noise::root lib lucidgmc charts.tcl]

proc lin_ota_noise::group_of {path} {
    variable groups
    foreach {group prefixes} $groups {
        foreach prefix $prefixes {
            if {[string match "$prefix*" $path]} { return $group }
        }
    }
    error "noise source $path belongs to no group"
}

# Input-referred V/rtHz of each group from the log's onoise lines, checked against the total.
proc lin_ota_noise::shares {log} {
    if {![regexp -line {^gain_10meg = (\S+)\s*$} $log -> gain] || ![lucidgmc::runs::finite $gain] || $gain <= 0} {
        error "the run printed no gain"
    }
    if {![regexp -line {^onoise_spectrum = (\S+)\s*$} $log -> total] || ![lucidgmc::runs::finite $total]} {
        error "the run printed no total output noise"
    }

    # A transistor's total is onoise.m.PATH.mMODEL, its parts carry one more suffix. A kit
    # resistor's totals are onoise_rPATH.x0.rbody and .rhead, an ideal one's onoise_rNAME.
    set sources {}
    foreach line [split $log \n] {
        if {![regexp {^(onoise\S*) = (\S+)\s*$} $line -> name value]} continue
        if {[regexp {^onoise\.(m\.\S+\.msky130_fd_pr__[a-z0-9_]+)$} $name -> path]
                || [regexp {^onoise_r\.(\S+)\.x0\.r(body|head)$} $name -> path]
                || ([regexp {^onoise_r([a-z0-9_]+)$} $name -> path] && ![regexp {_(thermal|1overf)$} $name])} {
            if {![lucidgmc::runs::finite $value]} {
                error "noise source $name is not a number: '$value'"
            }
            lappend sources $path $value
        }
    }
    set power [dict create]
    set sum 0.0
    foreach {path value} $sources {
        set group [group_of $path]
        dict set power $group [expr {([dict exists $power $group] ? [dict get $power $group] : 0.0) + $value * $value}]
        set sum [expr {$sum + $value * $value}]
    }
    if {$sum == 0} {
        error "the run printed no noise source"
    }
    if {abs(sqrt($sum) / $total - 1.0) > 1e-3} {
        error [format "the sources sum to %.4g V/rtHz where the total is %.4g" [expr {sqrt($sum)}] $total]
    }
    set result [dict create total [expr {$total / $gain}]]
    dict for {group value} $power {
        dict set result $group [expr {sqrt($value) / $gain}]
    }
    return $result
}

proc lin_ota_noise::deck {corner bal rc} {
    variable root
    set lib [lucidgmc::charts::library sky130A]
    set lines [list "* lin_ota noise split at $corner, balance $bal, Rc $rc" ".lib \"$lib\" $corner" ".temp 27" \
        ".param vdd=1.8"]
    foreach cell {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota} {
        lappend lines ".include \"[file join $root build cells $cell.spice]\""
    }
    lappend lines ".include \"[file join $root benches lin_ota_dut.inc]\""
    lappend lines ".control" "set lin_rc_bits = 6" "set lin_bal_bits = 4" "let lin_bal = $bal" "let lin_rc = $rc"
    lappend lines "source [file join $root benches lin_ota_codes.ctl]"
    lappend lines "noise v(outp, outn) vt2 lin 1 10Meg 10Meg 1" "setplot noise1" "print all"
    lappend lines "let gain_10meg = onoise_spectrum / inoise_spectrum" "print gain_10meg"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc lin_ota_noise::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: lin_ota_noise.tcl CORNER BAL RC \[FOLDER\]"
    }
    lassign $argv corner bal rc folder
    if {$folder eq ""} { set folder [file join build runs lin_ota_noise $corner] }
    set job [dict create name noise deck [deck $corner $bal $rc] collect {apply {{folder} {
        lucidgmc::runs::log $folder
    }}}]
    set log [lindex [lucidgmc::runs::batches noise [list $job] $folder 1] 0]
    set result [shares $log]
    puts [format "%-26s %8s %6s" group nV/rtHz share]
    set total [dict get $result total]
    foreach group [lsort [dict keys $result]] {
        if {$group eq "total"} continue
        set value [dict get $result $group]
        puts [format "%-26s %8.2f %5.1f%%" $group [expr {1e9 * $value}] [expr {100.0 * ($value / $total) ** 2}]]
    }
    puts [format "%-26s %8.2f" total [expr {1e9 * $total}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lin_ota_noise::main $argv} message]} {
        puts stderr "lin_ota noise: $message"
        exit 1
    }
}
