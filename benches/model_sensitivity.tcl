#!/usr/bin/env tclsh
# Sensitivity of lin_ota's IM3 at tt at the recorded pair to a main/aux transconductance mismatch
# and to an Rc error, in ngspice on throwaway copies of the netlists under build/sensitivity and
# in the cancellation model, outside CI. Writes build/sensitivity/*.csv and, with gnuplot,
# doc/model_sensitivity.png.
#
#   tclsh benches/model_sensitivity.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes netlist runs charts limits spread size size_design size_spread size_noise size_report size_fold network ladders trims model model_network model_steady} {
    source [file join $root lib lucidgmc $part.tcl]
}

namespace eval sensitivity {
    # aux tail width over its own, which gives the aux pair about 0.90 to 1.10 of the main pair's gm
    variable tail_scales {0.869 0.9335 1.0 1.0689 1.1398}
    variable length_scales {0.8 0.9 1.0 1.1 1.2}
}

proc sensitivity::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sensitivity::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# copies of the cells: the aux cell renamed with its tail's width scaled, and the Rc ladder's
# segments at a scaled length
proc sensitivity::cells {root folder tail_scale length_scale} {
    set cells [file join $root build cells]
    set ota [read_file [file join $cells gmc_ota.spice]]
    set aux [string map {".subckt gmc_ota " ".subckt gmc_ota_aux " ".ends gmc_ota" ".ends gmc_ota_aux"} $ota]
    set lines {}
    foreach line [split $aux \n] {
        if {[regexp {^(XMT .* W=)(\S+)( .*)$} $line -> head width tail]} {
            set line "$head[format %.4g [expr {$width * $tail_scale}]]$tail"
        }
        lappend lines $line
    }
    write_file [file join $folder gmc_ota_aux.spice] [join $lines \n]
    set ladder {}
    foreach line [split [read_file [file join $cells rc_ladder.spice]] \n] {
        if {[regexp {^(XRS\S+ .* [Ll]=)(\S+)$} $line -> head length]} {
            set line "$head[format %.4g [expr {$length * $length_scale}]]"
        }
        lappend ladder $line
    }
    write_file [file join $folder rc_ladder.spice] [join $ladder \n]
    set lin [regsub -line {^(XA .*) gmc_ota$} [read_file [file join $cells lin_ota.spice]] {\1 gmc_ota_aux}]
    write_file [file join $folder lin_ota.spice] $lin
}

proc sensitivity::deck {root folder bal rc} {
    set lines [list "* lin_ota sensitivity point" \
        ".lib \"[lucidgmc::charts::library sky130A]\" tt" ".temp 27" ".param vdd=1.8"]
    foreach path [list [file join $root build cells gmc_ota.spice] [file join $folder gmc_ota_aux.spice] \
            [file join $root build cells gmc_bias.spice] [file join $root build cells lin_net.spice] \
            [file join $folder rc_ladder.spice] \
            [file join $root build cells bal_ladder.spice] [file join $folder lin_ota.spice] \
            [file join $root benches lin_ota_dut.inc]] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".control" "set lin_rc_bits = 6" "set lin_bal_bits = 4" "let lin_bal = $bal" "let lin_rc = $rc"
    lappend lines "source [file join $root benches lin_ota_codes.ctl]" "op"
    lappend lines "let gm_main = @m.xdut.xm.xmin1.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
        "let gm_aux = @m.xdut.xa.xmin1.msky130_fd_pr__nfet_01v8_lvt\[gm\]" "print gm_main" "print gm_aux"
    lappend lines "option klu" "source [file join $root benches lin_ota_tran.ctl]" \
        "source [file join $root benches twotone.ctl]" {echo im3_dbc = $twotone_im3_dbc} ".endc" ".end"
    return "[join $lines \n]\n"
}

proc sensitivity::collect {folder} {
    set log [lucidgmc::runs::log $folder]
    set found {}
    foreach name {gm_main gm_aux im3_dbc} {
        if {![regexp -line "^$name = (\\S+)" $log -> value] || ![lucidgmc::runs::finite $value]} {
            error "sensitivity: no $name in $folder"
        }
        lappend found $value
    }
    return $found
}

proc sensitivity::main {root} {
    variable tail_scales
    variable length_scales
    set out [file join $root build sensitivity]
    lassign [dict get [lucidgmc::trims::read [file join $root design lin_ota.trims.csv] 16 64] rows tt] bal rc

    set jobs {}
    set points {}
    foreach {kind scales} [list gm $tail_scales rc $length_scales] {
        foreach scale $scales {
            set name ${kind}_$scale
            set folder [file join $out cells $name]
            if {$kind eq "gm"} { cells $root $folder $scale 1.0 } else { cells $root $folder 1.0 $scale }
            lappend jobs [dict create name $name deck [deck $root $folder $bal $rc] collect [namespace current]::collect]
            lappend points [list $kind $scale]
        }
    }
    set workers [expr {min(4, [lucidgmc::runs::cores])}]
    set found [lucidgmc::runs::batches sensitivity $jobs [file join $root build runs sensitivity] $workers]

    set design [lucidgmc::model::design $root tt [file join $root charts]]
    set gm_rows [list "tail_scale,gm_ratio,ngspice_im3_dbc,model_im3_dbc"]
    set rc_rows [list "length_scale,rc_ohm,ngspice_im3_dbc,model_im3_dbc"]
    foreach point $points figures $found {
        lassign $point kind scale
        lassign $figures gm_main gm_aux im3
        set changed $design
        if {$kind eq "gm"} {
            set ratio [expr {$gm_aux / $gm_main}]
            set gm [dict get $design base gm_a]
            dict set changed base gm_a [list [expr {[lindex $gm 0] * $ratio}] [lindex $gm 1]]
        } else {
            dict set changed rc_values [lucidgmc::ladders::rc_values [lucidgmc::ladders::ohm_at [dict get $design rc_line] \
                [expr {[dict get $design rc_length] * $scale}]] [dict get $design rc_finger] [dict get $design rc_bits]]
        }
        set model [dict get [lucidgmc::model::steady [lucidgmc::model::at_codes $changed $bal $rc] 1e6 10 11 0.05 \
            [dict get $design odd_a] [dict get $design odd_m]] im3_dbc]
        if {$kind eq "gm"} {
            lappend gm_rows [format "%s,%.4f,%.2f,%.2f" $scale $ratio $im3 $model]
        } else {
            lappend rc_rows [format "%s,%.0f,%.2f,%.2f" $scale [lindex [dict get $changed rc_values] $rc] $im3 $model]
        }
    }
    write_file [file join $out gm.csv] "[join $gm_rows \n]\n"
    write_file [file join $out rc.csv] "[join $rc_rows \n]\n"
    puts [join $gm_rows \n]
    puts [join $rc_rows \n]
    exec gnuplot -e "folder='$out'; output='[file join $root doc model_sensitivity.png]'" \
        [file join $root benches model_sensitivity.gp]
    puts "sensitivity: drew doc/model_sensitivity.png"
}

if {[catch {sensitivity::main $root} message]} {
    puts stderr "sensitivity: $message"
    exit 1
}
