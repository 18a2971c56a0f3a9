# The model to every order: both OTAs as memoryless odd polynomials, solved in the periodic steady
# state on the 1 MHz grid of the two tones. The aux gate sees the input alone, the main gate the
# input and the aux output current, and the output the main current, so one pass through the
# network in that order is exact for the polynomials, with no iteration.

namespace eval lucidgmc::model {
    variable samples 512
}

# In-place radix-2 FFT of complex samples {re im}; SIGN -1 forward, +1 inverse (unscaled)
proc lucidgmc::model::fft {values sign} {
    set n [llength $values]
    if {$n & ($n - 1)} {
        error "model: an FFT of $n samples, not a power of two"
    }
    set j 0
    for {set i 1} {$i < $n} {incr i} {
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
        if {$i < $j} {
            set swap [lindex $values $i]
            lset values $i [lindex $values $j]
            lset values $j $swap
        }
    }
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set angle [expr {$sign * 2.0 * acos(-1.0) / $size}]
        set half [expr {$size / 2}]
        for {set start 0} {$start < $n} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [expr {cos($angle * $k)}]
                set wi [expr {sin($angle * $k)}]
                lassign [lindex $values [expr {$start + $k}]] ur ui
                lassign [lindex $values [expr {$start + $k + $half}]] vr vi
                set tr [expr {$vr * $wr - $vi * $wi}]
                set ti [expr {$vr * $wi + $vi * $wr}]
                lset values [expr {$start + $k}] [list [expr {$ur + $tr}] [expr {$ui + $ti}]]
                lset values [expr {$start + $k + $half}] [list [expr {$ur - $tr}] [expr {$ui - $ti}]]
            }
        }
    }
    return $values
}

# v + k3 v^3 + k5 v^5 ... for the odd coefficients ODD {k3 k5 ...}
proc lucidgmc::model::odd_polynomial {odd v} {
    set power $v
    set sum $v
    foreach k $odd {
        set power [expr {$power * $v * $v}]
        set sum [expr {$sum + $k * $power}]
    }
    return $sum
}

# A time signal from one-sided bins: SPECTRUM is a dict of bin to complex amplitude (the phasor)
proc lucidgmc::model::waveform {spectrum n} {
    set values [lrepeat $n [c 0]]
    dict for {bin phasor} $spectrum {
        if {$bin <= 0 || $bin >= $n / 2} continue
        lset values $bin [scale $phasor [expr {$n / 2.0}]]
        lset values [expr {$n - $bin}] [scale [conj $phasor] [expr {$n / 2.0}]]
    }
    return [lmap value [fft $values 1] { expr {[lindex $value 0] / $n} }]
}

# The phasors of a real time signal at bins 1 to n/2 - 1
proc lucidgmc::model::phasors {samples} {
    set n [llength $samples]
    set bins [fft [lmap value $samples { list $value 0.0 }] -1]
    set result [dict create]
    for {set bin 1} {$bin < $n / 2} {incr bin} {
        dict set result $bin [scale [lindex $bins $bin] [expr {2.0 / $n}]]
    }
    return $result
}

# Two tones of AMP volts differential at bins LOW and HIGH of a BASE Hz grid. NET's k3_a and k3_m
# are replaced by ODD_A and ODD_M, the odd coefficients of each OTA's polynomial. Returns the
# output's tones and products and IM3 in dBc, as two_tone does.
proc lucidgmc::model::steady {net base low high amp odd_a odd_m} {
    variable samples
    check $net
    set n $samples
    set floor 1e-15

    # With the aux OTA's whole current taken as a source into x, the network is linear. The aux
    # gate sees the input, and with a source resistance also the aux current through the pins, so
    # the aux current is iterated to its fixed point, which the first pass already is without one.
    set input [dict create $low [c [expr {$amp / 2.0}]] $high [c [expr {$amp / 2.0}]]]
    set passive [dict replace $net gm_a 0.0]
    set gm_a [dict get $net gm_a]
    set currents [dict create]
    set previous {}
    for {set pass 0} {$pass < 30} {incr pass} {
        set gate_a [dict create]
        set gate_m [dict create]
        foreach bin [lsort -integer -unique [concat [dict keys $currents] [dict keys $input]]] {
            set vin [expr {[dict exists $input $bin] ? [dict get $input $bin] : [c 0]}]
            set inject [expr {[dict exists $currents $bin] ? [dict create x [dict get $currents $bin]] : {}}]
            set voltages [node_voltages $passive [expr {$bin * $base}] $vin $inject]
            dict set gate_a $bin [dict get $voltages a]
            dict set gate_m $bin [dict get $voltages m]
        }
        set a [waveform $gate_a $n]
        if {$previous ne {}} {
            set change 0.0
            set size 0.0
            foreach now $a before $previous {
                set change [expr {max($change, abs($now - $before))}]
                set size [expr {max($size, abs($now))}]
            }
            if {$change <= 1e-12 * $size} break
        }
        set previous $a

        set currents [dict create]
        set largest 0.0
        set raw [phasors [lmap value $a { odd_polynomial $odd_a $value }]]
        dict for {bin phasor} $raw { set largest [expr {max($largest, [magnitude $phasor])}] }
        dict for {bin phasor} $raw {
            if {[magnitude $phasor] < $floor * $largest} continue
            dict set currents $bin [mul [transconductance $gm_a [expr {$bin * $base}]] $phasor]
        }
    }
    if {$pass >= 30} {
        error "model: the aux current did not settle in 30 passes"
    }
    set m [waveform $gate_m $n]

    # the output, from the main current through the load alone
    set outputs [phasors [lmap value $m { odd_polynomial $odd_m $value }]]
    set gm_m [dict get $net gm_m]
    set result [dict create]
    foreach bin [list [expr {2 * $low - $high}] $low $high [expr {2 * $high - $low}]] {
        set f [expr {$bin * $base}]
        set w [expr {2.0 * acos(-1.0) * $f}]
        set load [div [c 1] [c [expr {1.0 / [dict get $net rl]}] [expr {$w * [dict get $net cl]}]]]
        dict set result $bin [mul $load [mul [transconductance $gm_m $f] [dict get $outputs $bin]]]
    }
    set products [list [dict get $result [expr {2 * $low - $high}]] [dict get $result [expr {2 * $high - $low}]]]
    set tones [list [dict get $result $low] [dict get $result $high]]
    set largest [expr {max([magnitude [lindex $products 0]], [magnitude [lindex $products 1]])}]
    set smallest [expr {min([magnitude [lindex $tones 0]], [magnitude [lindex $tones 1]])}]
    return [dict create products $products tones $tones im3_dbc [expr {20.0 * log10($largest / $smallest)}]]
}

# The odd coefficients {k3 k5 k7} of a pair's half-circuit transfer i(v) = c1 (v + k3 v^3 + ...),
# fitted by least squares to the charts' large-signal pair current (the fold rule's pair_signal)
# up to MOST volts per side, at the operating point OP of device NAME (main or aux): its VGS, VSB
# and drain current, with VDS held at the charts' 0.9 V as pair_k3 does.
proc lucidgmc::model::pair_odd {charts corner op name {most 0.08}} {
    set entry [dict create device nfet_01v8_lvt l 0.5 vds [expr {min([dict get $op vds_$name], 0.9)}] \
        vsb [expr {-[dict get $op vbs_$name]}]]
    set vgs0 [dict get $op vgs_$name]
    set current [dict get $op id_$name]
    set transfer [lucidgmc::size::transfer $charts $entry $corner $vgs0]
    set width [expr {$current / [lucidgmc::size::density $transfer $vgs0]}]
    set tail [expr {2.0 * $current}]

    # normal equations of the odd powers 1, 3, 5, 7
    set powers {1 3 5 7}
    set count 40
    foreach p $powers { foreach q $powers { set sum($p,$q) 0.0 }; set rhs($p) 0.0 }
    for {set i 1} {$i <= $count} {incr i} {
        set v [expr {$most * $i / double($count)}]
        set y [lucidgmc::size::pair_signal $transfer $width $tail $vgs0 [expr {2.0 * $v}]]
        foreach p $powers {
            set rhs($p) [expr {$rhs($p) + $y * $v ** $p}]
            foreach q $powers { set sum($p,$q) [expr {$sum($p,$q) + $v ** ($p + $q)}] }
        }
    }
    set matrix {}
    set vector {}
    foreach p $powers {
        lappend matrix [lmap q $powers { c $sum($p,$q) }]
        lappend vector [c $rhs($p)]
    }
    set fit [lmap value [solve_linear $matrix $vector] { lindex $value 0 }]
    set c1 [lindex $fit 0]
    return [lmap value [lrange $fit 1 end] { expr {$value / $c1} }]
}
