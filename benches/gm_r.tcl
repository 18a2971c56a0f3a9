#!/usr/bin/env tclsh
# Gm times R of lin_ota's OTAs at every crossing, with the parts that move it.
#
#   tclsh benches/gm_r.tcl [CELLS] [CONFIG]   (defaults build/cells, signoff/lin_ota_crossings.toml)
#
# Each corner of the limits file and of CONFIG is one operating point of lin_ota on the netlists
# in CELLS, plus an AC point of one gmc_ota on the same bias with its outputs held at VCM, which
# gives the OTA's own Gm at 10 MHz. Figures are printed per corner and against tt.

namespace eval gm_r {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pair msky130_fd_pr__nfet_01v8_lvt
}
foreach part {sizes runs limits netlist} {
    source [file join $gm_r::root lib lucidgmc $part.tcl]
}

# signoff's header for one corner: the kit's parameter files, its passives and temperature
proc gm_r::header {corner} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk_root sky130A libs.tech combined]
    set process [dict get $corner process]
    set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set pairs {nom res_typical__cap_typical low res_low__cap_low high res_high__cap_high}
    if {![dict exists $pairs $passives]} {
        error "gm_r: corner [dict get $corner name] has passives '$passives'"
    }
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$passives.spice \
            continuous/parameters_cap_$passives.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice rescap/[dict get $pairs $passives].spice] {
        set path [file join $kit $file]
        if {![file readable $path]} {
            error "gm_r: cannot read $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# One unit each of the network, the bias resistor, the balance ladder and the OTA's sense
# resistor, as the committed sizes files draw them
proc gm_r::units {} {
    variable root
    set lin [lucidgmc::sizes::read [file join $root design lin_ota.sizes.tcl]]
    set result {}
    foreach {cell group} {lin_ota r1 gmc_bias res lin_ota bal_unit gmc_ota cm_sense} {
        set entry [lucidgmc::sizes::get $lin $cell $group]
        lappend result [list [dict get $entry w] [dict get $entry l]]
    }
    return $result
}

proc gm_r::meters {} {
    set lines [list "Vunit unit 0 0.1"]
    set index 0
    foreach unit [units] {
        incr index
        lassign $unit width length
        lappend lines "Vm$index unit u$index 0" \
            "Xu$index u$index 0 0 [lucidgmc::netlist::resistor_model $width] L=$length"
    }
    return $lines
}

# lin_ota at its operating point: both pairs' gm, the bias diode's gm and every unit's resistance
proc gm_r::operating_deck {corner cells} {
    variable pair
    set lines [list "* gm R of lin_ota at [dict get $corner name]" {*}[header $corner]]
    foreach cell {gmc_ota gmc_bias lin_net rc_ladder bal_ladder lin_ota} {
        lappend lines ".include \"[file join $cells $cell.spice]\""
    }
    set core [core_device $cells]
    lappend lines "Vdd VDD 0 [dict get $corner vdd]" "Vss VSS 0 0" "Vcm VCM 0 0.9" \
        "Xdut VDD VSS VCM VCM OUTP OUTN VCM cmo cmo cao cao 0 0 0 0 0 0 0 0 0 0 lin_ota" \
        "Rload OUTP OUTN 2k" {*}[meters] ".control" "op" \
        "let gm_main = @m.xdut.xm.xmin1.$pair\[gm\]" "let gm_aux = @m.xdut.xa.xmin1.$pair\[gm\]" \
        "let id_pair = @m.xdut.xm.xmin1.$pair\[id\]" "let gm_core = @m.xdut.xb.xmb1.m$core\[gm\]" \
        "let bias_ohm = v(xdut.xb.rs) / @m.xdut.xb.xmb2.m$core\[id\]" \
        "let vdd_ma = -i(vdd) * 1000" "print gm_main gm_aux id_pair gm_core bias_ohm vdd_ma"
    for {set index 1} {$index <= 4} {incr index} {
        lappend lines "let ohm_$index = 0.1 / i(vm$index)" "print ohm_$index"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# One gmc_ota on its bias, outputs held at VCM through 0 V sources: its Gm at 10 MHz, one output's
# current over the differential input, against its pair's gm
proc gm_r::ac_deck {corner cells} {
    variable pair
    set lines [list "* gmc_ota Gm at [dict get $corner name]" {*}[header $corner]]
    foreach cell {gmc_ota gmc_bias} {
        lappend lines ".include \"[file join $cells $cell.spice]\""
    }
    lappend lines "Vdd VDD 0 [dict get $corner vdd]" "Vss VSS 0 0" "Vcm VCM 0 0.9" \
        "Ein INP VCM in 0 0.5" "Ein2 INN VCM in 0 -0.5" "Vin in 0 dc 0 ac 1" \
        "Vop OUTP VCM 0" "Von OUTN VCM 0" \
        "X1 VDD VSS INP INN OUTP OUTN VCM cmfb cmfb vbn vbp vbpc vbnc gmc_ota" \
        "Xb VDD VSS vbn vbp vbpc vbnc gmc_bias" ".control" "op" \
        "let gm_pair = @m.x1.xmin1.$pair\[gm\]" "print gm_pair" \
        "ac lin 1 10Meg 10Meg" "let gm_ota = abs(i(vop) - i(von)) / 2" "print gm_ota" ".endc" ".end"
    return "[join $lines \n]\n"
}

# the kit model of the bias diode, as the netlist names it
proc gm_r::core_device {cells} {
    set path [file join $cells gmc_bias.spice]
    if {![file readable $path]} {
        error "gm_r: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^XMB1 \S+ \S+ \S+ \S+ (sky130_fd_pr__\S+)} $text -> model]} {
        error "gm_r: no XMB1 in [file join $cells gmc_bias.spice]"
    }
    return $model
}

# The figures NAMES printed once each in a run's log
proc gm_r::printed {names folder} {
    set log [lucidgmc::runs::log $folder]
    set result [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\\S+)\\s*$" $log]
        if {[llength $found] != 2 || ![lucidgmc::runs::finite [lindex $found 1]]} {
            error "gm_r: $name is missing or garbled in [file join $folder run.log]"
        }
        dict set result $name [lindex $found 1]
    }
    return $result
}

# The corners of the limits file and the crossings configuration, the limits' first
proc gm_r::corners {config} {
    variable root
    set result [lucidgmc::limits::corners [lucidgmc::limits::read [file join $root signoff lin_ota.limits.toml]]]
    dict for {name corner} [lucidgmc::limits::corners [lucidgmc::limits::read $config]] {
        if {[dict exists $result $name]} {
            error "gm_r: corner $name is named twice"
        }
        dict set result $name $corner
    }
    if {![dict exists $result tt]} {
        error "gm_r: no tt corner to refer the figures to"
    }
    return $result
}

# Per corner: gm of the pair, the OTA's Gm and its share of gm/2, the network unit, Gm R, the
# bias diode's gm R, and the bias, balance and sense units over the network unit
proc gm_r::study {cells config} {
    variable root
    set corners [corners $config]
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [dict create name op_$name deck [operating_deck $corner $cells] \
            collect [list [namespace current]::printed {gm_main gm_aux id_pair gm_core bias_ohm vdd_ma ohm_1 ohm_2 ohm_3 ohm_4}]]
        lappend jobs [dict create name ac_$name deck [ac_deck $corner $cells] \
            collect [list [namespace current]::printed {gm_pair gm_ota}]]
    }
    set values [lucidgmc::runs::batches gm_r $jobs [file join $root build runs gm_r] [lucidgmc::runs::cores]]
    set result [dict create]
    set index 0
    dict for {name corner} $corners {
        set op [lindex $values $index]
        set ac [lindex $values [expr {$index + 1}]]
        incr index 2
        set share [expr {[dict get $ac gm_ota] / ([dict get $ac gm_pair] / 2.0)}]
        set network [dict get $op ohm_1]
        dict set result $name [dict create corner $corner \
            gm_ms [expr {1e3 * [dict get $op gm_aux]}] id_ua [expr {1e6 * [dict get $op id_pair]}] \
            share $share unit_ohm $network \
            gm_r [expr {[dict get $op gm_aux] * $share * $network}] \
            core_gm_r [expr {[dict get $op gm_core] * [dict get $op bias_ohm]}] \
            bias_ratio [expr {[dict get $op ohm_2] / $network}] \
            balance_ratio [expr {[dict get $op ohm_3] / $network}] \
            sense_ratio [expr {[dict get $op ohm_4] / $network}] vdd_ma [dict get $op vdd_ma]]
    }
    return $result
}

proc gm_r::report {result} {
    set reference [dict get $result tt]
    set lines [list [format "%-18s %6s %7s %6s %7s %8s %7s %8s %7s %7s %7s %6s" corner temp vdd \
        passive gm_mS share unit_ohm GmR_% coreGmR bias/u bal/u sen/u]]
    dict for {name row} $result {
        set corner [dict get $row corner]
        set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
        lappend lines [format "%-18s %6s %7s %6s %7.4f %8.4f %7.1f %+8.2f %+7.2f %7.4f %7.2f %6.3f" \
            $name [dict get $corner temp] [dict get $corner vdd] $passives [dict get $row gm_ms] \
            [dict get $row share] [dict get $row unit_ohm] \
            [expr {100.0 * ([dict get $row gm_r] / [dict get $reference gm_r] - 1.0)}] \
            [expr {100.0 * ([dict get $row core_gm_r] / [dict get $reference core_gm_r] - 1.0)}] \
            [dict get $row bias_ratio] [dict get $row balance_ratio] [dict get $row sense_ratio]]
    }
    return [join $lines \n]
}

proc gm_r::main {argv} {
    variable root
    set cells [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build cells]}]]
    set config [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root signoff lin_ota_crossings.toml]}]]
    puts [report [study $cells $config]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gm_r::main $argv} message]} {
        puts stderr "gm_r: $message"
        exit 1
    }
}
