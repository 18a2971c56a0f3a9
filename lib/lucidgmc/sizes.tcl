# Sizes file reader

namespace eval lucidgmc::sizes {
    variable fields {
        mos {device w l nf}
        res {device w l n}
        cap {device w l n}
    }
}

# Values of VARIABLES set by the Tcl file PATH, run in a safe interpreter so that it can only set
# variables. Errors begin with PREFIX.
proc lucidgmc::read_settings {prefix path variables} {
    if {![file readable $path]} {
        error "$prefix: cannot read $path"
    }
    set channel [open $path]
    set script [::read $channel]
    close $channel

    set sandbox [interp create -safe]
    set values {}
    try {
        $sandbox eval $script
        foreach name $variables {
            if {![$sandbox eval [list info exists $name]]} {
                error "sets no variable '$name'"
            }
            lappend values [$sandbox eval [list set $name]]
        }
    } on error {message} {
        error "$prefix: $path: $message"
    } finally {
        interp delete $sandbox
    }
    return $values
}

# The dict that a settings file sets under NAME, with every one of KEYS, where each item of
# WITHIN is a part and the keys it must hold. Errors begin with PREFIX.
proc lucidgmc::read_dict {prefix path name keys {within {}}} {
    set value [lindex [read_settings $prefix $path $name] 0]
    if {[catch {dict size $value}]} {
        error "$prefix: $path: '$name' is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$prefix: $path: no $key"
        }
    }
    foreach {part part_keys} $within {
        foreach key $part_keys {
            if {![dict exists $value $part $key]} {
                error "$prefix: $path: $part has no $key"
            }
        }
    }
    return $value
}

proc lucidgmc::sizes::read {path} {
    set sizes [lindex [lucidgmc::read_settings sizes $path sizes] 0]
    if {[catch {dict size $sizes}]} {
        error "sizes: $path: 'sizes' is not a dict"
    }
    dict for {cell groups} $sizes {
        dict for {group entry} $groups {
            check $path $cell $group $entry
        }
    }
    return $sizes
}

proc lucidgmc::sizes::kind {device} {
    switch -glob -- $device {
        nfet_01v8 - nfet_01v8_lvt - pfet_01v8 - pfet_01v8_lvt { return mos }
        res_high_po { return res }
        cap_mim_m3_1 { return cap }
        default { error "sizes: unknown device '$device'" }
    }
}

proc lucidgmc::sizes::check {path cell group entry} {
    variable fields
    if {[catch {dict get $entry device} device]} {
        error "sizes: $path: $cell $group has no device"
    }
    if {[catch {kind $device} kind]} {
        error "sizes: $path: $cell $group: $kind"
    }
    foreach field [dict get $fields $kind] {
        if {![dict exists $entry $field]} {
            error "sizes: $path: $cell $group has no $field"
        }
        if {$field eq "device"} continue
        set value [dict get $entry $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $path: $cell $group $field is not a positive number: '$value'"
        }
    }
    if {$kind eq "mos"} {
        if {![string is integer -strict [dict get $entry nf]]} {
            error "sizes: $path: $cell $group nf must be a whole number"
        }
    } elseif {![string is integer -strict [dict get $entry n]]} {
        error "sizes: $path: $cell $group n must be a whole number"
    }
    if {$kind eq "res" && [dict exists $entry dummies]
            && (![string is integer -strict [dict get $entry dummies]] || [dict get $entry dummies] < 0
                || [dict get $entry dummies] % 2)} {
        error "sizes: $path: $cell $group dummies must be an even whole number"
    }
    if {$kind eq "res" && [dict exists $entry strings]
            && (![string is integer -strict [dict get $entry strings]] || [dict get $entry strings] < 1)} {
        error "sizes: $path: $cell $group strings must be a whole number of at least 1"
    }
}

# Parallel strings of a resistor entry, each of its n units in series
proc lucidgmc::sizes::strings {entry} {
    return [expr {[dict exists $entry strings] ? [dict get $entry strings] : 1}]
}

# Resistance of a resistor entry whose unit is UNIT_OHM
proc lucidgmc::sizes::ohms {entry unit_ohm} {
    return [expr {double([dict get $entry n]) * $unit_ohm / [strings $entry]}]
}

proc lucidgmc::sizes::get {sizes cell group} {
    if {![dict exists $sizes $cell $group]} {
        error "sizes: no entry for $cell $group"
    }
    return [dict get $sizes $cell $group]
}
