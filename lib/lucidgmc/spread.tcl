# Mismatch of the bias currents, from the kit's matching constants

namespace eval lucidgmc::spread {
    variable texts [dict create]
}

proc lucidgmc::spread::model_text {kit name} {
    variable texts
    set path [file join [file dirname [lucidgmc::charts::library $kit]] continuous $name]
    if {![dict exists $texts $path]} {
        if {![file readable $path]} {
            error "spread: cannot read $path"
        }
        set channel [open $path]
        dict set texts $path [read $channel]
        close $channel
    }
    return [dict get $texts $path]
}

# A finite number above zero
proc lucidgmc::spread::positive {value} {
    return [expr {[lucidgmc::runs::finite $value] && $value > 0}]
}

# Threshold matching constant of DEVICE (V um), sigma of one device times sqrt(W L)
proc lucidgmc::spread::vt_constant {kit device} {
    set name sw_mm_vth0_sky130_fd_pr__$device
    set text [model_text $kit models_global.spice]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "spread: the kit's models_global.spice has no $name"
    }
    if {![positive $value]} {
        error "spread: $name is not a positive number: '$value'"
    }
    return $value
}

# The subcircuit of DEVICE in the kit's models_fet.spice, as text
proc lucidgmc::spread::subcircuit {kit device} {
    set text [model_text $kit models_fet.spice]
    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__$device\\s" $text start]} {
        error "spread: the kit's models_fet.spice has no subcircuit sky130_fd_pr__$device"
    }
    set rest [string range $text [lindex $start 0] end]
    if {![regexp -indices -line {^\.ends} $rest end]} {
        error "spread: sky130_fd_pr__$device has no .ends"
    }
    return [string range $rest 0 [lindex $end 1]]
}

# The braced expression of parameter NAME on a live "+ NAME = {...}" line of BLOCK, or "".
proc lucidgmc::spread::parameter {block name} {
    if {[regexp -line "^\\+\\s*$name\\s*=\\s*\\{(\[^\\n\]*)\\}\\s*$" $block -> value]} {
        return $value
    }
    return ""
}

# An expression of the model written for Tcl's expr: the mismatch term becomes $mm, l and w their
# values, every other parameter zero, and every number a double, so that 7/w never divides
# integers.
proc lucidgmc::spread::as_tcl {text term w l} {
    set text [string map [list $term { MM }] $text]
    set out ""
    while {$text ne ""} {
        if {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number text]} {
            append out [expr {double($number)}]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $text -> name text]} {
            switch -- $name {
                MM { append out {$mm} }
                l { append out [expr {double($l)}] }
                w { append out [expr {double($w)}] }
                mult { append out 1.0 }
                sqrt - min - max - abs { append out $name }
                default { append out 0.0 }
            }
        } else {
            append out [string index $text 0]
            set text [string range $text 1 end]
        }
    }
    return $out
}

# What the model multiplies the mismatch term of DEVICE's threshold by at W and L (um, W the
# whole width). The nfet_01v8 puts it inside swx_vth and scales swx_vth with its size, the
# others add it to delvto as it is.
proc lucidgmc::spread::vt_scale {kit device w l} {
    set block [subcircuit $kit $device]
    set term "sw_mm_vth0_sky130_fd_pr__$device*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set delvto [parameter $block delvto]
    if {$delvto eq ""} {
        error "spread: sky130_fd_pr__$device gives no delvto"
    }
    set threshold [parameter $block swx_vth]
    if {[string first $term $threshold] >= 0} {
        set delvto [string map [list swx_vth "($threshold)"] $delvto]
    }
    if {[string first $term $delvto] < 0} {
        error "spread: the delvto of sky130_fd_pr__$device holds no mismatch term"
    }
    set body [as_tcl $delvto $term $w $l]
    if {[catch {
        set mm 1.0
        set with [expr $body]
        set mm 0.0
        set without [expr $body]
    } message]} {
        error "spread: cannot evaluate the delvto of sky130_fd_pr__$device: $message"
    }
    set scale [expr {$with - $without}]
    if {$scale <= 0} {
        error "spread: the mismatch term of sky130_fd_pr__$device scales by $scale"
    }
    return $scale
}

# One-sigma threshold offset (V) of one DEVICE of total width W and length L (um)
proc lucidgmc::spread::sigma_vt {kit device w l} {
    if {![positive $w] || ![positive $l]} {
        error "spread: a size of $w by $l um"
    }
    return [expr {[vt_constant $kit $device] * [vt_scale $kit $device $w $l] / sqrt($w * $l)}]
}

# One-sigma ratio error of a mirror whose devices run at GM_ID, from each device's sigma
proc lucidgmc::spread::mirror_error {gm_id sigma_reference sigma_output} {
    return [expr {$gm_id * hypot($sigma_reference, $sigma_output)}]
}

# The quadrature sum of a list of relative errors
proc lucidgmc::spread::total {errors} {
    set sum 0.0
    foreach error $errors {
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum)}]
}
