package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
source [file join $root benches gm_r.tcl]
namespace import spice::near

set scratch [file join $root build tests gm_r]
file mkdir $scratch
set cells [file join $root build cells]

proc corner {name process temp {passives ""} {vdd 1.8}} {
    set corner [dict create name $name process $process vdd $vdd temp $temp]
    if {$passives ne ""} {
        dict set corner res $passives
        dict set corner cap $passives
    }
    return $corner
}

# a log holding LINES, in a folder of its own
proc log_folder {name lines} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc run_deck {name deck collect} {
    lindex [lucidgmc::runs::batches gm_r_test [list [dict create name $name deck $deck collect $collect]] \
        [file join $::scratch runs_$name] 1] 0
}

# res_high_po 2.85 by 6 um from the kit's own terms: body 325 Ohm/sq over (l + 0.247) / (w - 0.001),
# head 345.8312 Ohm/sq over (w - 0.001 + 0.1558), body tc1 0.514e-3 and tc2 1.22e-6 about 30 C
proc unit_by_hand {temp} {
    set weff [expr {2.85 - 0.001}]
    set body [expr {325.0 * (6 + 0.247) / $weff}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set delta [expr {$temp - 30.0}]
    return [expr {$body * (1.0 + 0.514e-3 * $delta + 1.22e-6 * $delta * $delta) + $head}]
}

test gm-r-unit-hand {the network unit at -40, 27 and 85 C against the kit's terms by hand within 0.05 %} -body {
    set result {}
    foreach temp {-40 27 85} {
        set figures [run_deck unit_$temp [gm_r::operating_deck [corner tt_$temp tt $temp] $cells] \
            [list gm_r::printed {ohm_1}]]
        lappend result [near [dict get $figures ohm_1] [unit_by_hand $temp] 5e-4]
    }
    set result
} -result {ok ok ok}

# The OTA's Gm from the study's AC point against a second simulation: the same cell and bias with
# the differential input stepped by +-1 mV at DC and the output current's change taken
test gm-r-ota-second-sim {the study's OTA Gm at 10 MHz agrees with a DC step of +-1 mV within 1 %} -body {
    set corner [corner tt tt 27]
    set ac [run_deck ac [gm_r::ac_deck $corner $cells] [list gm_r::printed {gm_pair gm_ota}]]
    set lines [split [string trimright [gm_r::ac_deck $corner $cells] \n] \n]
    set start [lsearch -exact $lines ".control"]
    set lines [lreplace $lines $start end ".control" "dc vin -0.001 0.001 0.002" \
        "let gm_dc = abs((i(vop)\[1\] - i(von)\[1\]) - (i(vop)\[0\] - i(von)\[0\])) / 2 / 0.002" \
        "print gm_dc" ".endc" ".end"]
    set dc [run_deck dc "[join $lines \n]\n" [list gm_r::printed {gm_dc}]]
    list [near [dict get $ac gm_ota] [dict get $dc gm_dc] 0.01] \
        [expr {[dict get $ac gm_ota] < [dict get $ac gm_pair] / 2.0}]
} -result {ok 1}

test gm-r-report-reference {every corner is referred to tt, whichever order the corners come in} -body {
    set rows {}
    foreach order {{tt hot} {hot tt}} {
        set result [dict create]
        foreach name $order {
            set gm_r [expr {$name eq "tt" ? 2.0 : 2.1}]
            dict set result $name [dict create corner [corner $name tt [expr {$name eq "tt" ? 27 : 85}]] \
                gm_ms 1 share 1 unit_ohm 1 gm_r $gm_r core_gm_r 1 bias_ratio 1 balance_ratio 1 \
                sense_ratio 1 vdd_ma 1]
        }
        foreach line [lrange [split [gm_r::report $result] \n] 1 end] {
            lappend rows [lindex $line 0] [lindex $line 7]
        }
    }
    set rows
} -result {tt +0.00 hot +5.00 hot +5.00 tt +0.00}

# missing and garbled input
test gm-r-printed-twice {a figure printed twice fails} -body {
    gm_r::printed {gm_pair} [log_folder twice {"gm_pair = 1e-3" "gm_pair = 1e-3"}]
} -returnCodes error -match glob -result {gm_r: gm_pair is missing or garbled in *}

test gm-r-printed-nan {a figure printed as nan fails} -body {
    gm_r::printed {gm_ota} [log_folder nan {"gm_ota = nan"}]
} -returnCodes error -match glob -result {gm_r: gm_ota is missing or garbled in *}

test gm-r-printed-missing {a figure the run did not print fails} -body {
    gm_r::printed {gm_ota} [log_folder missing {"gm_pair = 1e-3"}]
} -returnCodes error -match glob -result {gm_r: gm_ota is missing or garbled in *}

test gm-r-passives-garbled {passives other than low, high or typical fail} -body {
    gm_r::header [corner odd tt 27 middle]
} -returnCodes error -result {gm_r: corner odd has passives 'middle'}

test gm-r-no-kit {a kit root without the kit fails} -body {
    set kept [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $scratch nokit]
    try {
        gm_r::header [corner tt tt 27]
    } finally {
        if {$kept eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $kept }
    }
} -returnCodes error -match glob -result {gm_r: cannot read *nokit*}

test gm-r-no-bias-cell {a netlist folder without gmc_bias fails} -body {
    gm_r::operating_deck [corner tt tt 27] [file join $scratch empty]
} -returnCodes error -match glob -result {gm_r: cannot read *gmc_bias.spice}

test gm-r-corner-twice {a crossing named like a corner of the limits fails} -body {
    set config [file join $scratch twice.toml]
    set channel [open $config w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27"
    close $channel
    gm_r::corners $config
} -returnCodes error -result {gm_r: corner tt is named twice}

cleanupTests
