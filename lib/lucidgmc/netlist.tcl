# Netlist stage: SPICE cells from a sizes file

namespace eval lucidgmc::netlist {
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

proc lucidgmc::netlist::number {value} {
    return [format %.4g $value]
}

proc lucidgmc::netlist::mos {sizes cell group name drain gate source} {
    return [mos_of [lucidgmc::sizes::get $sizes $cell $group] "$cell $group" $name $drain $gate $source]
}

# One transistor of ENTRY, which LABEL names in errors
proc lucidgmc::netlist::mos_of {entry label name drain gate source} {
    set device [dict get $entry device]
    if {[lucidgmc::sizes::kind $device] ne "mos"} {
        error "netlist: $label is not a transistor"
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
    return [resistor_of [lucidgmc::sizes::get $sizes $cell $group] "$cell $group" $name $from $to]
}

# A resistor of several parallel strings has them lettered A, B and so on after its first letter
# pair, so RTP becomes RTAP and RTBP.
proc lucidgmc::netlist::resistor_of {entry label name from to} {
    if {[dict get $entry device] ne "res_high_po"} {
        error "netlist: $label is not a res_high_po"
    }
    set model [resistor_model [dict get $entry w]]
    set units [dict get $entry n]
    set strings [lucidgmc::sizes::strings $entry]
    set lines {}
    for {set string 0} {$string < $strings} {incr string} {
        set string_name $name
        if {$strings > 1} {
            set string_name [string range $name 0 1][format %c [expr {65 + $string}]][string range $name 2 end]
        }
        set node $from
        for {set unit 1} {$unit <= $units} {incr unit} {
            set next [expr {$unit == $units ? $to : "${string_name}_$unit"}]
            lappend lines "X${string_name}_$unit $node $next VSS $model L=[number [dict get $entry l]]"
            set node $next
        }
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

proc lucidgmc::netlist::capacitors {sizes cell group name from to} {
    set entry [lucidgmc::sizes::get $sizes $cell $group]
    if {[dict get $entry device] ne "cap_mim_m3_1"} {
        error "netlist: $cell $group is not a cap_mim_m3_1"
    }
    set lines {}
    for {set unit 1} {$unit <= [dict get $entry n]} {incr unit} {
        lappend lines "X${name}_$unit $from $to sky130_fd_pr__cap_mim_m3_1\
            W=[number [dict get $entry w]] L=[number [dict get $entry l]]"
    }
    return [join $lines \n]
}

# PREFIX0 ... PREFIX(count-1)
proc lucidgmc::netlist::pins {prefix count} {
    set names {}
    for {set bit 0} {$bit < $count} {incr bit} { lappend names $prefix$bit }
    return $names
}

# ENTRY with FIELD (n or nf) multiplied by FACTOR
proc lucidgmc::netlist::times {entry field factor} {
    return [dict replace $entry $field [expr {$factor * [dict get $entry $field]}]]
}

# The Rc capacitors from the tap t to the ladder's top, then per bit k 2^k segments in series,
# shorted by a switch of 2^(bits-1-k) fingers when rc<k> is high. The MSB sits at the top, the
# LSB with its wide switch at VSS.
proc lucidgmc::netlist::rc_ladder {sizes trims} {
    set bits [dict get $trims rc_bits]
    set lines [list ".subckt rc_ladder t VSS [pins rc $bits]"]
    lappend lines [capacitors $sizes lin_ota rc_cap CR t top]
    set segment [lucidgmc::sizes::get $sizes lin_ota rc_segment]
    set switch [lucidgmc::sizes::get $sizes lin_ota rc_switch]
    set node top
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set next [expr {$bit == 0 ? "VSS" : "b$bit"}]
        lappend lines [resistor_of [times $segment n [expr {1 << $bit}]] "lin_ota rc_segment" \
            RS$bit $node $next]
        lappend lines [mos_of [times $switch nf [expr {1 << ($bits - 1 - $bit)}]] "lin_ota rc_switch" \
            M$bit $node rc$bit $next]
        set node $next
    }
    lappend lines ".ends rc_ladder"
    return [join $lines \n]
}

# Bit k: a branch of 2^(bits-1-k) unit pieces from the aux gate a to s<k>, which a switch of 2^k
# fingers joins to the input when bal<k> is high and another to VCM when it is low, through an
# inverter of its own. The branch conductances step in binary and the gate sees them all at every
# code.
proc lucidgmc::netlist::bal_ladder {sizes trims} {
    set c lin_ota
    set bits [dict get $trims bal_bits]
    set lines [list ".subckt bal_ladder a IN VCM VDD VSS [pins bal $bits]"]

    # the fixed part of the branch, to the input or to VCM
    if {[dict get $trims bal_fixed] eq "input"} {
        lappend lines [resistor $sizes $c bal_fixed RF IN a]
    } elseif {[dict get $trims bal_fixed] eq "vcm"} {
        lappend lines [resistor $sizes $c bal_fixed RF a VCM]
    }
    set unit [lucidgmc::sizes::get $sizes $c bal_unit]
    set switch [lucidgmc::sizes::get $sizes $c bal_switch]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set fingers [times $switch nf [expr {1 << $bit}]]
        lappend lines [resistor_of [times $unit n [expr {1 << ($bits - 1 - $bit)}]] "$c bal_unit" RB$bit a s$bit]
        lappend lines [mos_of $fingers "$c bal_switch" MI$bit s$bit bal$bit IN]
        lappend lines [mos_of $fingers "$c bal_switch" MV$bit s$bit nbal$bit VCM]
        lappend lines [mos $sizes $c bal_inv_p MP$bit nbal$bit bal$bit VDD]
        lappend lines [mos $sizes $c bal_inv_n MN$bit nbal$bit bal$bit VSS]
    }
    lappend lines ".ends bal_ladder"
    return [join $lines \n]
}

# gmc_ota with the aux pair of lin_ota, written only when the two pairs differ
proc lucidgmc::netlist::gmc_ota_aux {sizes} {
    set aux [dict replace $sizes gmc_ota [dict replace [dict get $sizes gmc_ota] in \
        [lucidgmc::sizes::get $sizes lin_ota in_aux]]]
    return [string map {".subckt gmc_ota " ".subckt gmc_ota_aux " ".ends gmc_ota" ".ends gmc_ota_aux"} \
        [gmc_ota $aux]]
}

# The resistor network of both sides: the direct path R1 to the main gate m, the summing resistor
# R2 from m to the opposite aux output x, the aux load from x to VCM and the aux divider from the
# input to the aux gate a
proc lucidgmc::netlist::lin_net {sizes} {
    set c lin_ota
    set lines [list ".subckt lin_net INP INN VCM VSS tp tn mp mn xp xn ap an"]
    set r1 [lucidgmc::sizes::get $sizes $c r1]
    foreach side {P N} opposite {N P} {
        set s [string tolower $side]
        set o [string tolower $opposite]
        lappend lines "* side $side"

        # direct path, R1 as two strings joined at their middle
        foreach string {A B} {
            lappend lines [resistor_of $r1 "$c r1" R1${string}$side IN$side t$s]
            lappend lines [resistor_of $r1 "$c r1" R1${string}${side}G t$s m$s]
        }

        lappend lines [resistor $sizes $c r2 R2$side m$s x$o]
        lappend lines [resistor $sizes $c r_aux RX$side x$s VCM]
        lappend lines [resistor $sizes $c k2_top RT$side IN$side a$s]
        lappend lines [resistor $sizes $c k2_bottom RB$side a$s VCM]
    }
    lappend lines ".ends lin_net"
    return [join $lines \n]
}

proc lucidgmc::netlist::lin_ota {sizes trims} {
    set c lin_ota
    set rc_gates [pins rc [dict get $trims rc_bits]]
    set bal_gates [pins bal [dict get $trims bal_bits]]

    # the main OTA is the gmc_ota cell itself
    set pair [lucidgmc::sizes::get $sizes gmc_ota in]
    if {[lucidgmc::sizes::get $sizes $c in_main] ne $pair} {
        error "netlist: lin_ota in_main differs from gmc_ota in, so the main OTA would not be gmc_ota"
    }
    set aux_cell [expr {[lucidgmc::sizes::get $sizes $c in_aux] eq $pair ? "gmc_ota" : "gmc_ota_aux"}]

    set lines {}
    if {$aux_cell ne "gmc_ota"} {
        lappend lines [gmc_ota_aux $sizes]
    }
    lappend lines ".subckt lin_ota VDD VSS INP INN OUTP OUTN VCM cmfb_mo cmfb_mi cmfb_ao cmfb_ai $rc_gates $bal_gates"

    lappend lines "XN INP INN VCM VSS tp tn mp mn xp xn ap an lin_net"
    foreach side {P N} {
        set s [string tolower $side]
        lappend lines "XRC$side t$s VSS $rc_gates rc_ladder"
        lappend lines "XBL$side a$s IN$side VCM VDD VSS $bal_gates bal_ladder"
    }
    lappend lines "* OTAs and bias"
    lappend lines "XM VDD VSS mp mn OUTP OUTN VCM cmfb_mo cmfb_mi vbn vbp vbpc vbnc gmc_ota"
    lappend lines "XA VDD VSS ap an xp xn VCM cmfb_ao cmfb_ai vbn vbp vbpc vbnc $aux_cell"
    lappend lines "XB VDD VSS vbn vbp vbpc vbnc gmc_bias"
    lappend lines ".ends lin_ota"
    return [join $lines \n]
}

# The cells each sizes file gives, in the order they are written
proc lucidgmc::netlist::cells_of {sizes} {
    set cells {gmc_ota gmc_bias}
    if {[dict exists $sizes ref_ota]} { lappend cells ref_ota }
    if {[dict exists $sizes lin_ota]} { lappend cells lin_net rc_ladder bal_ladder lin_ota }
    return $cells
}

# Write every cell of one or more designs into a folder, one file per cell. A cell that two sizes
# files both give must come out the same from each, so ref_ota and lin_ota share one gmc_ota.
proc lucidgmc::netlist::write {sizes_paths folder} {
    set texts [dict create]
    set sources [dict create]
    foreach sizes_path $sizes_paths {
        set sizes [lucidgmc::sizes::read $sizes_path]
        set trims {}
        if {[dict exists $sizes lin_ota]} {
            set trims [lindex [lucidgmc::read_settings sizes $sizes_path trims] 0]
            foreach key {rc_bits bal_bits} {
                if {![dict exists $trims $key] || ![string is integer -strict [dict get $trims $key]]} {
                    error "sizes: $sizes_path: trims has no whole number $key"
                }
            }
            if {![dict exists $trims bal_fixed] || [dict get $trims bal_fixed] ni {none input vcm}} {
                error "sizes: $sizes_path: trims bal_fixed must be none, input or vcm"
            }
        }
        foreach cell [cells_of $sizes] {
            set text [expr {$cell in {rc_ladder bal_ladder lin_ota} ? [$cell $sizes $trims] : [$cell $sizes]}]
            if {[dict exists $texts $cell] && [dict get $texts $cell] ne $text} {
                error "netlist: $cell from $sizes_path differs from $cell from [dict get $sources $cell]"
            }
            if {![dict exists $texts $cell]} {
                dict set texts $cell $text
                dict set sources $cell $sizes_path
            }
        }
    }

    file mkdir $folder
    set written {}
    dict for {cell text} $texts {
        set path [file join $folder $cell.spice]
        set channel [open $path w]
        puts $channel "* $cell, written by lucid-gmc netlist from [dict get $sources $cell]"
        puts $channel $text
        close $channel
        lappend written $path
    }
    return $written
}
