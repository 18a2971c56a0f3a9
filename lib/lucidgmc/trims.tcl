# lin_ota trims table: the recorded codes per corner, the rule that picks them and their digest

package require sha256

namespace eval lucidgmc::trims {
    # what the codes were found on: the sizes, every netlist the lin_ota transient reads, and the
    # scripts that set the codes and measure IM3
    variable sources {
        design/lin_ota.sizes.tcl design/ref_ota.sizes.tcl
        cells/gmc_ota.spice cells/gmc_bias.spice cells/lin_net.spice cells/rc_ladder.spice
        cells/bal_ladder.spice
        cells/lin_ota.spice
        benches/lin_ota.sp benches/lin_ota_codes.ctl benches/lin_ota_measure.ctl benches/lin_ota_tran.ctl
        benches/twotone.ctl
    }
    variable corners {tt ss ff sf fs}
}

# rc_bits, bal_bits and rc_middle of the sizes file's trims, with the code counts they give
proc lucidgmc::trims::ranges {root} {
    set trims [lindex [lucidgmc::read_settings trims [file join $root design lin_ota.sizes.tcl] trims] 0]
    foreach key {rc_bits bal_bits rc_middle} {
        if {![dict exists $trims $key] || ![string is integer -strict [dict get $trims $key]]} {
            error "design/lin_ota.sizes.tcl: trims has no whole number $key"
        }
    }
    dict set trims rc_codes [expr {1 << [dict get $trims rc_bits]}]
    dict set trims bal_codes [expr {1 << [dict get $trims bal_bits]}]
    return $trims
}

proc lucidgmc::trims::digest {root} {
    variable sources
    set lines {}
    foreach path $sources {
        set full [file join $root $path]
        if {![file readable $full]} {
            error "trims: cannot read $path for the digest"
        }
        lappend lines "[sha2::sha256 -hex -filename $full]  $path"
    }
    return [sha2::sha256 -hex [join $lines \n]]
}

# Every pair that a run's log reports as im3_bB_rR, as {bal rc im3}
proc lucidgmc::trims::pairs {log} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^im3_b(\d+)_r(\d+) = (\S+)\s*$} $line -> bal rc im3]} continue
        if {![lucidgmc::runs::finite $im3]} {
            error "trims: IM3 of pair $bal, $rc is not a number: '$im3'"
        }
        lappend found [list [scan $bal %d] [scan $rc %d] $im3]
    }
    return $found
}

# The deepest IM3; on a tie the balance code nearer the middle of its range, then the Rc code
# nearer the middle of its, then the lower code.
proc lucidgmc::trims::pick {pairs bal_codes rc_codes} {
    if {$pairs eq {}} {
        error "trims: no pair to pick from"
    }
    set best {}
    foreach pair $pairs {
        lassign $pair bal rc im3
        set key [list $im3 [expr {abs($bal - ($bal_codes - 1) / 2.0)}] \
            [expr {abs($rc - ($rc_codes - 1) / 2.0)}] $bal $rc]
        if {$best eq {} || [before $key $best_key]} {
            set best $pair
            set best_key $key
        }
    }
    return $best
}

proc lucidgmc::trims::before {key other} {
    foreach value $key reference $other {
        if {$value < $reference} { return 1 }
        if {$value > $reference} { return 0 }
    }
    return 0
}

# The table: the generator's note, the sizes file and the digest, then corner, bal, rc and IM3, and
# the values of any further COLUMNS after them
proc lucidgmc::trims::format_table {rows sizes digest generator {columns {}}} {
    variable corners
    set lines [list \
        "# lin_ota trim codes per corner, written by $generator; do not edit" \
        "# per corner the deepest IM3 of the healthy schematic at typical passives over both codes," \
        "# a tie going to the balance code nearer the middle of its range" \
        "# sizes: $sizes" \
        "# digest: $digest" \
        [join [concat {corner bal rc im3_dbc} $columns] ,]]
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "trims: no codes for $corner"
        }
        set values [dict get $rows $corner]
        if {[llength $values] != 3 + [llength $columns]} {
            error "trims: the row of $corner has [llength $values] values, not [expr {3 + [llength $columns]}]"
        }
        lappend lines [join [concat $corner $values] ,]
    }
    return "[join $lines \n]\n"
}

# Per corner of FOLDER's runs the pair that the rule picks from every pair its run.log reports
proc lucidgmc::trims::picked {folder bal_codes rc_codes} {
    variable corners
    set rows [dict create]
    foreach corner $corners {
        if {![file readable [file join $folder $corner run.log]]} {
            error "trims: no run of $corner in $folder"
        }
        set log [lucidgmc::runs::log [file join $folder $corner]]
        if {![regexp -line {^transients = \d+} $log]} {
            error "trims: the run of $corner did not finish its search"
        }
        set pairs [pairs $log]
        foreach pair $pairs {
            lassign $pair bal rc
            if {$bal >= $bal_codes || $rc >= $rc_codes} {
                error "trims: $corner: pair $bal, $rc lies outside the ranges"
            }
        }
        dict set rows $corner [pick $pairs $bal_codes $rc_codes]
    }
    return $rows
}

# Rows of corner to {bal rc}, the IM3 column where the table has one, and the sizes file and
# digest the header names. Every code must lie in its range, every row must read, and no corner
# may appear twice.
proc lucidgmc::trims::read {path bal_codes rc_codes} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set rows [dict create]
    set im3 [dict create]
    set notes [dict create]
    set header 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^#\s*(sizes|digest):\s*(\S+)\s*$} $line -> key value]} {
            dict set notes $key $value
            continue
        }
        if {[string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {!$header} {
            if {[lrange $fields 0 2] ne {corner bal rc}} {
                error "$path: the first row must name corner, bal and rc"
            }
            set header 1
            continue
        }
        lassign $fields corner bal rc value
        if {![regexp {^[a-z0-9_]+$} $corner] || ![string is integer -strict $bal] || ![string is integer -strict $rc]
                || $bal < 0 || $bal >= $bal_codes || $rc < 0 || $rc >= $rc_codes
                || ($value ne "" && ![lucidgmc::runs::finite $value])} {
            error "$path: garbled row '$line'"
        }
        if {$value ne ""} {
            dict set im3 $corner $value
        }
        if {[dict exists $rows $corner]} {
            error "$path: corner $corner is recorded twice"
        }
        dict set rows $corner [list [scan $bal %d] [scan $rc %d]]
    }
    if {!$header} {
        error "$path: no header row"
    }
    return [dict create rows $rows im3 $im3 notes $notes]
}

# A table fit for the healthy tree: every corner recorded, the sizes file named and the digest of
# the sources as they are now
proc lucidgmc::trims::check {root path bal_codes rc_codes} {
    variable corners
    set table [read $path $bal_codes $rc_codes]
    foreach corner $corners {
        if {![dict exists $table rows $corner]} {
            error "$path: no codes for $corner"
        }
    }
    foreach key {sizes digest} {
        if {![dict exists $table notes $key]} {
            error "$path: the header names no $key"
        }
    }
    if {[dict get $table notes sizes] ne "design/lin_ota.sizes.tcl"} {
        error "$path: found on [dict get $table notes sizes], not design/lin_ota.sizes.tcl"
    }
    if {[dict get $table notes digest] ne [digest $root]} {
        error "$path: stale, the sources changed since the codes were found (make tune)"
    }
    return $table
}
