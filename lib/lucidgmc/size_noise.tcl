# Sizing stage: device noise from ngspice and the noise referred to the input

namespace eval lucidgmc::size {}

# Drain noise at 10 MHz of each item {name device l w nf vgs vds vsb}, from one ngspice run with
# every device on bias sources of its own, and the drain current and gm that run finds.
proc lucidgmc::size::device_noise {items kit} {
    variable noise_hz
    set lib [lucidgmc::charts::library $kit]
    set lines [list "* lucid-gmc size: drain noise at the sized bias" ".lib \"$lib\" tt" ".temp 27"]
    set index 0
    set previous 0
    foreach item $items {
        incr index
        dict with item {
            set sign [lucidgmc::charts::polarity $device]
            lappend lines "Vg$index g$index 0 [expr {$sign * $vgs}][expr {$index == 1 ? " ac 1" : ""}]"
            lappend lines "Vd$index d$index 0 [expr {$sign * $vds}]" "Vb$index b$index 0 [expr {-$sign * $vsb}]"
            lappend lines "Vm$index d$index dm$index 0"
            lappend lines "X$index dm$index g$index 0 b$index sky130_fd_pr__$device\
                W=[expr {$w * $nf}] L=$l nf=$nf"
            lappend lines "H$index o$index $previous Vm$index 1"
        }
        set previous o$index
    }
    lappend lines ".control" "op"
    set index 0
    foreach item $items {
        incr index
        set model m.x$index.msky130_fd_pr__[dict get $item device]
        lappend lines "let id_$index = abs(i(vm$index))" "print id_$index"
        lappend lines "let gm_$index = @$model\[gm\]" "print gm_$index"
    }
    lappend lines "noise v($previous) vg1 lin 1 $noise_hz $noise_hz 1" "setplot noise1"
    set index 0
    foreach item $items {
        incr index
        set model m.x$index.msky130_fd_pr__[dict get $item device]
        lappend lines "let total_$index = onoise.$model" "print total_$index"
        lappend lines "let flicker_$index = onoise.$model.1overf" "print flicker_$index"
    }
    lappend lines ".endc" ".end"
    set count [llength $items]
    set job [dict create name noise deck "[join $lines \n]\n" \
        collect [list [namespace current]::read_noise $count]]
    set values [lindex [lucidgmc::runs::batches size [list $job] [file join build runs size] 1] 0]
    set result [dict create]
    foreach item $items value $values {
        dict set result [dict get $item name] $value
    }
    return $result
}

proc lucidgmc::size::read_noise {count folder} {
    set values {}
    foreach prefix {id gm total flicker} {
        dict set values $prefix [read_printed $count $prefix $folder]
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set total [lindex [dict get $values total] $i]
        set flicker [lindex [dict get $values flicker] $i]
        lappend result [dict create id [lindex [dict get $values id] $i] \
            gm [lindex [dict get $values gm] $i] \
            total [expr {$total * $total}] flicker [expr {$flicker * $flicker}]]
    }
    return $result
}

# A noise item for every transistor role at its operating point.
proc lucidgmc::size::noise_items {spec design points} {
    set items {}
    dict for {name point} $points {
        set entry [role $spec $name]
        set size [dict get $design sizes $name]
        set vsb [expr {[dict exists $entry vsb] ? [dict get $entry vsb] : 0}]
        lappend items [dict create name $name device [dict get $entry device] l [dict get $entry l] \
            w [dict get $size w] nf [dict get $size nf] vgs [dict get $point vgs] \
            vds [dict get $entry vds] vsb $vsb]
    }
    return $items
}

# Input-referred noise of the bare OTA at 10 MHz (V^2/Hz, differential), by source: each fold-node
# device on each side, and the output common-mode sense resistors.
proc lucidgmc::size::ota_noise {noise gm sense_ohm} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * 300.15}]
    set parts [dict create]
    set flicker 0.0
    set transistors 0.0
    dict for {name density} $noise {
        set value [expr {2.0 * [dict get $density total] / ($gm * $gm)}]
        dict set parts $name $value
        set transistors [expr {$transistors + $value}]
        set flicker [expr {$flicker + 2.0 * [dict get $density flicker] / ($gm * $gm)}]
    }
    dict set parts sense [expr {2.0 * $four_kt / $sense_ohm / ($gm * $gm)}]
    return [dict create parts $parts transistors $transistors flicker $flicker]
}

# Input-referred noise of ref_ota (nV/rtHz) by group: the OTA's transistors and sense resistors
# behind the divider, the divider itself, and the testbench's load across the outputs.
proc lucidgmc::size::reference_noise {ota gm divider_ohm load_ohm} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * 300.15}]
    set gain 3.0
    set thevenin [expr {2.0 * $divider_ohm / 3.0}]
    set transistors [expr {$gain * $gain * [dict get $ota transistors]}]
    set sense [expr {$gain * $gain * [dict get $ota parts sense]}]
    set divider [expr {$gain * $gain * 2.0 * $four_kt * $thevenin}]
    set load [expr {$gain * $gain * 4.0 * $four_kt / $load_ohm / ($gm * $gm)}]
    set total [expr {$transistors + $sense + $divider + $load}]
    set nv {}
    foreach {name value} [list transistors $transistors sense $sense divider $divider load $load \
            total $total flicker [expr {$gain * $gain * [dict get $ota flicker]}]] {
        dict set nv $name [expr {1e9 * sqrt($value)}]
    }
    return $nv
}
