# Study: the input pair's gm times one res_high_po unit, for ref_ota as netlisted in CELLS, at the
# five process corners, each with resistors and capacitors typical, low and high. Usage:
#   tclsh tests/cases/study_gm_r.tcl [CELLS]      (default cells/)

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {sizes charts runs} {
    source [file join $root lib lucidgmc $part.tcl]
}
set cells [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root cells]}]]

# A section of the kit's library with its includes as whole paths, as signoff writes it. The kit
# pairs its passive corners with typical transistors only, so they are swapped in here.
proc section {name passives} {
    set library [lucidgmc::charts::library sky130A]
    set folder [file dirname $library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    # Tcl's regexp takes one greediness for the whole pattern, so the section is cut with string first
    set start [string first "\n.lib $name\n" $text]
    set end [string first "\n.endl" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "no section $name in $library"
    }
    set body [string range $text [expr {$start + [string length "\n.lib $name\n"]}] $end]
    set lines {}
    foreach line [split $body \n] {
        if {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [string trim [lindex $line 1] {"'}]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    set lines [join $lines \n]
    if {$passives ne "nom"} {
        set lines [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $lines]
    }
    return $lines
}

proc read_product {folder} {
    set log [lucidgmc::runs::log $folder]
    if {![regexp -line {^gm_r = (\S+)} $log -> value] || ![lucidgmc::runs::finite $value]} {
        error "no gm_r in $folder"
    }
    return $value
}

set jobs {}
set names {}
foreach process {tt ss ff sf fs} {
    foreach passives {nom low high} {
        set deck [list "* gm R of ref_ota's pair at $process, passives $passives" [section $process $passives] \
            ".temp 27"]
        foreach cell {gmc_ota gmc_bias ref_ota} {
            lappend deck ".include [file join $cells $cell.spice]"
        }
        lappend deck "Vdd VDD 0 1.8" "Vss VSS 0 0" "Vcm VCM 0 0.9" \
            "Xdut VDD VSS VCM VCM OUTP OUTN VCM cmfb cmfb ref_ota" "Rload OUTP OUTN 2k" \
            "Vunit unit 0 0.1" "Vmeter unit meter 0" "Xunit meter 0 0 sky130_fd_pr__res_high_po_2p85 L=6" \
            ".control" "op" \
            "let gm_r = @m.xdut.x1.xmin1.msky130_fd_pr__nfet_01v8_lvt\[gm\] * 0.1 / i(vmeter)" \
            "print gm_r" ".endc" ".end"
        lappend jobs [dict create name ${process}_$passives deck "[join $deck \n]\n" collect read_product]
        lappend names [list $process $passives]
    }
}
set values [lucidgmc::runs::batches study $jobs [file join $root build runs study_gm_r] [lucidgmc::runs::cores]]

set typical [lindex $values 0]
puts [format "%-8s %10s %10s %10s" process typical low high]
foreach process {tt ss ff sf fs} {
    set line [format "%-8s" $process]
    foreach passives {nom low high} {
        set value [lindex $values [lsearch -exact $names [list $process $passives]]]
        append line [format " %+9.2f%%" [expr {100.0 * ($value / $typical - 1.0)}]]
    }
    puts $line
}
puts [format "gm R at tt, typical passives: %.4f" $typical]
