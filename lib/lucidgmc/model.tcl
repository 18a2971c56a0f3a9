# Cancellation model of lin_ota: the differential half circuit solved by nodal analysis at each
# frequency, and the two-tone third-order output by the Volterra kernels of the two paths.
#
# Both OTAs put i = gm v (1 + k3 v^2) into their output node for a half-circuit gate voltage v, so
# for a pair of differential transfer i_d = a1 v_d (1 + c3 v_d^2), k3 = 4 c3.

namespace eval lucidgmc::model {
    variable nodes {t m a x out}
    variable keys {r1 r2 r rs top bottom rc c cm ca cx rl cl gm_m gm_a k3_m k3_a}
}

# complex numbers as {re im}
proc lucidgmc::model::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc lucidgmc::model::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc lucidgmc::model::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc lucidgmc::model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc lucidgmc::model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "model: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc lucidgmc::model::conj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc lucidgmc::model::scale {a s} { list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}] }
proc lucidgmc::model::magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve the complex system A x = b by elimination with partial pivoting.
proc lucidgmc::model::solve_linear {matrix rhs} {
    set n [llength $rhs]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {[magnitude [lindex $matrix $row $col]] > [magnitude [lindex $matrix $pivot $col]]} {
                set pivot $row
            }
        }
        if {[magnitude [lindex $matrix $pivot $col]] == 0.0} {
            error "model: the network's matrix is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [div [lindex $matrix $row $col] [lindex $matrix $col $col]]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $col $k]]]
            }
            lset rhs $row [sub [lindex $rhs $row] [mul $factor [lindex $rhs $col]]]
        }
    }
    set x [lrepeat $n [c 0]]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $x $k]]]
        }
        lset x $row [div $sum [lindex $matrix $row $row]]
    }
    return $x
}

# An OTA's transconductance at F: a real gm, or {gm delay} whose phase lags by 2 pi f delay, as
# the folded cascode's inner poles make it do near the tones
proc lucidgmc::model::transconductance {gm f} {
    if {[llength $gm] == 1} { return [c $gm] }
    lassign $gm magnitude delay
    set phase [expr {-2.0 * acos(-1.0) * $f * $delay}]
    return [c [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}

proc lucidgmc::model::check {net} {
    variable keys
    foreach key $keys {
        if {![dict exists $net $key]} {
            error "model: the network has no $key"
        }
        foreach value [dict get $net $key] {
            if {![string is double -strict $value]} {
                error "model: $key is not a number: '[dict get $net $key]'"
            }
        }
    }
    foreach key {r1 r2 r rs top bottom rc rl} {
        if {[dict get $net $key] <= 0} {
            error "model: $key must be positive"
        }
    }
    if {[dict exists $net rsource]} {
        set rsource [dict get $net rsource]
        if {![string is double -strict $rsource] || $rsource < 0} {
            error "model: rsource must be a number of ohms of at least 0, not '$rsource'"
        }
    }
}

# Node voltages of the half circuit at F (Hz) for an input of VIN (complex) and currents INJECT
# (a dict of node to complex current into it). Per side: R1 in two halves from the input through
# the tap t to the main gate m, Rc and C in series from t to ground, R2 from m to the opposite aux
# output, the aux divider (top, bottom) from the input to the aux gate a and on to ground, R and
# the aux cell's sense resistor Rs from the aux output x to ground, the gate capacitances cm and
# ca, the aux output's cx, and the load rl with cl at the main output. The OTAs put gm v into x
# and into the output. An optional rsource lies between the source and each input pin.
proc lucidgmc::model::node_voltages {net f vin {inject {}}} {
    variable nodes
    set rsource [expr {[dict exists $net rsource] ? [dict get $net rsource] : 0.0}]
    dict with net {}
    set w [expr {2.0 * acos(-1.0) * $f}]

    # a source resistance puts the pins p between the source and the network
    set pin in
    set all $nodes
    if {$rsource > 0} {
        set pin p
        lappend all p
    }
    set n [llength $all]
    foreach node $all { set at($node) [lsearch $all $node] }
    set matrix [lrepeat $n [lrepeat $n [c 0]]]
    set rhs [lrepeat $n [c 0]]

    # each branch's admittance y from node a to ground, to the input, or to node b, whose
    # mirror on the other side it reaches where sign is -1
    set branches [list \
        t $pin [c [expr {2.0 / $r1}]] 1 \
        t m [c [expr {2.0 / $r1}]] 1 \
        t ground [div [c 1] [add [c $rc] [div [c 1] [c 0 [expr {$w * $c}]]]]] 1 \
        m x [c [expr {1.0 / $r2}]] -1 \
        m ground [c 0 [expr {$w * $cm}]] 1 \
        a $pin [c [expr {1.0 / $top}]] 1 \
        a ground [c [expr {1.0 / $bottom}] [expr {$w * $ca}]] 1 \
        x ground [c [expr {1.0 / $r + 1.0 / $rs}] [expr {$w * $cx}]] 1 \
        out ground [c [expr {1.0 / $rl}] [expr {$w * $cl}]] 1]
    if {$rsource > 0} {
        lappend branches p in [c [expr {1.0 / $rsource}]] 1
    }
    foreach {a b y sign} $branches {
        set i $at($a)
        lset matrix $i $i [add [lindex $matrix $i $i] $y]
        if {$b eq "ground"} continue
        if {$b eq "in"} {
            lset rhs $i [add [lindex $rhs $i] [mul $y $vin]]
            continue
        }
        set j $at($b)
        lset matrix $i $j [sub [lindex $matrix $i $j] [scale $y $sign]]
        lset matrix $j $j [add [lindex $matrix $j $j] $y]
        lset matrix $j $i [sub [lindex $matrix $j $i] [scale $y $sign]]
    }

    # the OTAs: gm v(gate) into their output node, so -gm in the output's row
    foreach {gate output gm} [list a x [transconductance $gm_a $f] m out [transconductance $gm_m $f]] {
        set i $at($output)
        set j $at($gate)
        lset matrix $i $j [sub [lindex $matrix $i $j] $gm]
    }

    dict for {node current} $inject {
        lset rhs $at($node) [add [lindex $rhs $at($node)] $current]
    }
    set x [solve_linear $matrix $rhs]
    set result [dict create]
    foreach node $all {
        dict set result $node [lindex $x $at($node)]
    }
    return $result
}

# Third-order output of the two-tone input (AMP volts differential per tone at F1 and F2): the aux
# OTA's third-order current at x and the main OTA's at the output, each from its own gate's
# first-order voltages, carried to the output through the network at the product's frequency.
# Returns the two products and tones at the output, and IM3 in dBc, the larger product over the
# smaller tone.
proc lucidgmc::model::two_tone {net f1 f2 amp} {
    check $net
    set vin [c [expr {$amp / 2.0}]]
    set first [node_voltages $net $f1 $vin]
    set second [node_voltages $net $f2 $vin]
    set products {}
    foreach {low high f3} [list $first $second [expr {2.0 * $f1 - $f2}] $second $first [expr {2.0 * $f2 - $f1}]] {
        set currents [dict create]
        foreach {gate output gm k3} [list a x [dict get $net gm_a] [dict get $net k3_a] \
                m out [dict get $net gm_m] [dict get $net k3_m]] {
            set v1 [dict get $low $gate]
            set v2 [dict get $high $gate]
            set cube [mul [mul $v1 $v1] [conj $v2]]
            dict set currents $output [scale [mul $cube [transconductance $gm $f3]] [expr {0.75 * $k3}]]
        }
        lappend products [dict get [node_voltages $net $f3 [c 0] $currents] out]
    }
    set tones [list [dict get $first out] [dict get $second out]]
    set largest [expr {max([magnitude [lindex $products 0]], [magnitude [lindex $products 1]])}]
    set smallest [expr {min([magnitude [lindex $tones 0]], [magnitude [lindex $tones 1]])}]
    if {$largest == 0.0} {
        error "model: the network gives no third-order output"
    }
    return [dict create products $products tones $tones im3_dbc [expr {20.0 * log10($largest / $smallest)}]]
}
