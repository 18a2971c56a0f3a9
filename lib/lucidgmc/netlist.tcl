# Netlist stage: SPICE cells from a sizes file

namespace eval lucidgmc::netlist {
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

proc lucidgmc::netlist::number {value} {
    return [format %.4g $value]
}

proc lucidgmc::netlist::mos {sizes cell group name drain gate source} {
    set entry [lucidgmc::sizes::get $sizes $cell $group]
    set device [dict get $entry device]
    if {[lucidgmc::sizes::kind $device] ne "mos"} {
        error "netlist: $cell $group is not a transistor"
    }
    set bulk [expr {[string match p* $device] ? "VDD" : "VSS"}]
    set nf [dict get $entry nf]
    set width [number [expr {[dict get $entry w] * $nf}]]
    return "X$name $drain $gate $source $bulk sky130_fd_pr__$device\
        L=[number [dict get $entry l]] W=$width nf=$nf"
}

proc lucidgmc::netlist::resistor_model {width} {
    variable resistor_widths
    set width [number $width]
    if {![dict exists $resistor_widths $width]} {
        error "netlist: res_high_po has no model of width $width"
    }
    return sky130_fd_pr__res_high_po_[dict get $resistor_widths $width]
}

# A resistor of n units in series; inner nodes are NAME_1 ... NAME_(n-1).
proc lucidgmc::netlist::resistor {sizes cell group name from to} {
    set entry [lucidgmc::sizes::get $sizes $cell $group]
    if {[dict get $entry device] ne "res_high_po"} {
        error "netlist: $cell $group is not a res_high_po"
    }
    set model [resistor_model [dict get $entry w]]
    set units [dict get $entry n]
    set lines {}
    set node $from
    for {set unit 1} {$unit <= $units} {incr unit} {
        set next [expr {$unit == $units ? $to : "${name}_$unit"}]
        lappend lines "X${name}_$unit $node $next VSS $model L=[number [dict get $entry l]]"
        set node $next
    }
    return [join $lines \n]
}

proc lucidgmc::netlist::gmc_ota {sizes} {
    set c gmc_ota
    set lines [list ".subckt gmc_ota VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc"]

    # input pair and tail
    lappend lines [mos $sizes $c in MIN1 f1 INP tail]
    lappend lines [mos $sizes $c in MIN2 f2 INN tail]
    lappend lines [mos $sizes $c tail MT tail vbn VSS]

    # folding current sources
    lappend lines [mos $sizes $c src_p MP1 f1 vbp VDD]
    lappend lines [mos $sizes $c src_p MP2 f2 vbp VDD]
    lappend lines [mos $sizes $c src_c MC1 f1 cmfb_i VDD]
    lappend lines [mos $sizes $c src_c MC2 f2 cmfb_i VDD]

    # cascodes and sinks
    lappend lines [mos $sizes $c casc_p MPC1 OUTN vbpc f1]
    lappend lines [mos $sizes $c casc_p MPC2 OUTP vbpc f2]
    lappend lines [mos $sizes $c casc_n MNC1 OUTN vbnc n1]
    lappend lines [mos $sizes $c casc_n MNC2 OUTP vbnc n2]
    lappend lines [mos $sizes $c sink MN1 n1 vbn VSS]
    lappend lines [mos $sizes $c sink MN2 n2 vbn VSS]

    # common-mode sense and error amplifier
    lappend lines [resistor $sizes $c cm_sense RS1 OUTP cms]
    lappend lines [resistor $sizes $c cm_sense RS2 OUTN cms]
    lappend lines [mos $sizes $c cm_in ME1 e1 cms etail]
    lappend lines [mos $sizes $c cm_in ME2 cmfb_o VCM etail]
    lappend lines [mos $sizes $c cm_tail MET etail vbn VSS]
    lappend lines [mos $sizes $c cm_load ML1 e1 e1 VDD]
    lappend lines [mos $sizes $c cm_load ML2 cmfb_o cmfb_o VDD]

    lappend lines ".ends gmc_ota"
    return [join $lines \n]
}

proc lucidgmc::netlist::gmc_bias {sizes} {
    set c gmc_bias
    set lines [list ".subckt gmc_bias VDD VSS vbn vbp vbpc vbnc"]

    # beta multiplier
    lappend lines [mos $sizes $c core_n MB1 nb1 nb1 VSS]
    lappend lines [mos $sizes $c core_nk MB2 vbp nb1 rs]
    lappend lines [resistor $sizes $c res RB rs VSS]
    lappend lines [mos $sizes $c core_p MB3 nb1 vbp VDD]
    lappend lines [mos $sizes $c core_p MB4 vbp vbp VDD]

    # output branches
    lappend lines [mos $sizes $c out_p MB5 vbn vbp VDD]
    lappend lines [mos $sizes $c diode_n MB6 vbn vbn VSS]
    lappend lines [mos $sizes $c diode_n MB7 vbpc vbn VSS]
    lappend lines [mos $sizes $c casc_pd MB8 vbpc vbpc VDD]
    lappend lines [mos $sizes $c out_p MB9 vbnc vbp VDD]
    lappend lines [mos $sizes $c casc_nd MB10 vbnc vbnc VSS]

    # start-up
    lappend lines [mos $sizes $c start_pu MS1 su VSS VDD]
    lappend lines [mos $sizes $c start_dn MS2 su nb1 VSS]
    lappend lines [mos $sizes $c start_in MS3 vbp su nb1]

    lappend lines ".ends gmc_bias"
    return [join $lines \n]
}

proc lucidgmc::netlist::ref_ota {sizes} {
    set c ref_ota
    set lines [list ".subckt ref_ota VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i"]

    # 1/3 input divider, two units to the input and one to VCM
    set entry [lucidgmc::sizes::get $sizes $c divider]
    if {[dict get $entry n] != 1} {
        error "netlist: ref_ota divider units are single segments (n = 1)"
    }
    lappend lines [resistor $sizes $c divider RA1 INP ap]
    lappend lines [resistor $sizes $c divider RA2 ap gp]
    lappend lines [resistor $sizes $c divider RA3 gp VCM]
    lappend lines [resistor $sizes $c divider RA4 INN an]
    lappend lines [resistor $sizes $c divider RA5 an gn]
    lappend lines [resistor $sizes $c divider RA6 gn VCM]

    lappend lines "X1 VDD VSS gp gn OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc gmc_ota"
    lappend lines "X2 VDD VSS vbn vbp vbpc vbnc gmc_bias"
    lappend lines ".ends ref_ota"
    return [join $lines \n]
}

# Write every cell of a design into a folder, one file per cell.
proc lucidgmc::netlist::write {sizes_path folder} {
    set sizes [lucidgmc::sizes::read $sizes_path]
    file mkdir $folder
    set written {}
    foreach cell {gmc_ota gmc_bias ref_ota} {
        set text [$cell $sizes]
        set path [file join $folder $cell.spice]
        set channel [open $path w]
        puts $channel "* $cell, written by lucid-gmc netlist from $sizes_path"
        puts $channel $text
        close $channel
        lappend written $path
    }
    return $written
}
