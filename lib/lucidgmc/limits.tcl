# Reader of the specification's limits files (signoff/*.limits.toml)

namespace eval lucidgmc::limits {
    variable tables {corner spec}
}

# The keys, corners and spec rows of a limits file. Only the forms these files use are read:
# comments, key = value with a string, number or boolean, and the arrays of tables [[corner]]
# and [[spec]]. Any other line is an error.
proc lucidgmc::limits::read {path} {
    variable tables
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set top [dict create]
    set found [dict create corner {} spec {}]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $text -> table]} {
            if {$table ni $tables} {
                error "limits: $path:$number: unknown table \[\[$table\]\]"
            }
            if {$current ne ""} { dict lappend found [lindex $current 0] [lindex $current 1] }
            set current [list $table [dict create]]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits: $path:$number: cannot read '$text'"
        }
        set value [value $path $number [string trim $value]]
        if {$current eq ""} {
            dict set top $key $value
        } else {
            lset current 1 [dict replace [lindex $current 1] $key $value]
        }
    }
    if {$current ne ""} { dict lappend found [lindex $current 0] [lindex $current 1] }

    set specs [dict create]
    foreach row [dict get $found spec] {
        if {![dict exists $row name]} {
            error "limits: $path: a spec row has no name"
        }
        dict set specs [dict get $row name] $row
    }
    foreach corner [dict get $found corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: $path: a corner has no $key"
            }
        }
    }
    return [dict create path $path top $top corners [dict get $found corner] specs $specs]
}

proc lucidgmc::limits::value {path number text} {
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    regsub {\s*#.*$} $text "" text
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "limits: $path:$number: cannot read the value '$text'"
}

# One bound of a spec row: BOUND is min or max.
proc lucidgmc::limits::bound {limits name bound} {
    set path [dict get $limits path]
    if {![dict exists $limits specs $name]} {
        error "limits: $path has no spec row $name"
    }
    set row [dict get $limits specs $name]
    if {![dict exists $row $bound]} {
        error "limits: $path: spec row $name has no $bound"
    }
    return [dict get $row $bound]
}

# The corners as a dict of name to {process vdd temp}.
proc lucidgmc::limits::corners {limits} {
    set result [dict create]
    foreach corner [dict get $limits corners] {
        dict set result [dict get $corner name] $corner
    }
    if {[dict size $result] == 0} {
        error "limits: [dict get $limits path] names no corner"
    }
    return $result
}
