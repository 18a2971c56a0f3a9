# Charts stage: gm/ID, gm2 and gm3 tables from ngspice sweeps of the kit's devices

namespace eval lucidgmc::charts {
    variable corners {tt ss ff sf fs}
    variable plan_keys {kit corners temp vgs_step vgs_max table_step vds vsb devices}
    variable columns {l vds vsb vgs id_w ic gm_id gm2_id gm3_id gm_gds ft}
    variable curve_columns {device corner temp l w vds vsb n is gm3_zero_vgs gm3_zero_ic rows}
    variable generator "lucid-gmc charts (lib/lucidgmc/charts.tcl)"
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable ac_hz 1e3
}

# plan

proc lucidgmc::charts::number_list {path key values {least {}}} {
    if {[catch {llength $values}] || [llength $values] == 0} {
        error "charts: $path: $key must be a list of numbers"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "charts: $path: $key holds '$value', which is not a number"
        }
        if {$least ne {} && $value < $least} {
            error "charts: $path: $key holds $value, below $least"
        }
    }
}

# the whole number of STEP in VALUE, or an error
proc lucidgmc::charts::steps {path what value step} {
    set count [expr {round($value / $step)}]
    if {$count < 1 || abs($count * $step - $value) > 1e-9 * $value} {
        error "charts: $path: $what ($value) is not a whole number of $step"
    }
    return $count
}

proc lucidgmc::charts::read_plan {path} {
    variable plan_keys
    variable corners
    set plan [lucidgmc::read_dict charts $path charts $plan_keys]
    foreach key [dict keys $plan] {
        if {$key ni $plan_keys} {
            error "charts: $path: unknown key $key"
        }
    }

    foreach corner [dict get $plan corners] {
        if {$corner ni $corners} {
            error "charts: $path: unknown corner '$corner' (known: $corners)"
        }
    }
    number_list $path temp [dict get $plan temp] -273
    foreach key {vgs_step vgs_max table_step} {
        set value [dict get $plan $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "charts: $path: $key is not a positive number: '$value'"
        }
    }
    set ratio [steps $path table_step [dict get $plan table_step] [dict get $plan vgs_step]]
    if {$ratio < 2} {
        error "charts: $path: table_step must hold at least two sweep steps"
    }
    steps $path vgs_max [dict get $plan vgs_max] [dict get $plan table_step]
    number_list $path vds [dict get $plan vds] 0
    number_list $path vsb [dict get $plan vsb] 0

    set devices [dict get $plan devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        error "charts: $path: devices must map each device to its sizes"
    }
    dict for {device sizes} $devices {
        polarity $device
        if {[llength $sizes] == 0} {
            error "charts: $path: $device has no sizes"
        }
        foreach size $sizes {
            foreach field {l w} {
                if {[catch {dict get $size $field} value] || ![string is double -strict $value] || $value <= 0} {
                    error "charts: $path: $device size '$size' needs a positive $field in um"
                }
            }
        }
    }
    return $plan
}

# +1 for an nfet, -1 for a pfet; any other device fails
proc lucidgmc::charts::polarity {device} {
    if {[catch {lucidgmc::sizes::kind $device} kind] || $kind ne "mos"} {
        error "charts: unknown device '$device' (known: nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt)"
    }
    return [expr {[string match p* $device] ? -1 : 1}]
}

proc lucidgmc::charts::library {kit} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk_root $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "charts: no kit '$kit' under $pdk_root (no $path)"
    }
    return $path
}

proc lucidgmc::charts::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# deck

proc lucidgmc::charts::biases {plan} {
    set list {}
    foreach vds [dict get $plan vds] {
        foreach vsb [dict get $plan vsb] {
            lappend list [list $vds $vsb]
        }
    }
    return $list
}

# One run per device and corner: every size sits on the shared gate, drain, source and bulk
# behind ammeters of its own, and each bias gives a DC sweep, a gate AC run at every sweep point
# (gm1 and Cgg) and a drain AC run at every table point (gds).
proc lucidgmc::charts::deck {plan device corner} {
    variable ac_hz
    set sign [polarity $device]
    set lib [library [dict get $plan kit]]
    set step [dict get $plan vgs_step]
    set points [expr {[steps plan vgs_max [dict get $plan vgs_max] $step] + 1}]
    set ratio [steps plan table_step [dict get $plan table_step] $step]
    set sizes [dict get $plan devices $device]

    set lines [list "* lucid-gmc charts: $device at $corner"]
    lappend lines ".lib \"$lib\" $corner"
    lappend lines ".temp [dict get $plan temp]"
    lappend lines ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"
    lappend lines "Vg g 0 0 ac 1" "Vd d 0 0" "Vs s 0 0" "Vb b 0 0"
    set index 0
    foreach size $sizes {
        incr index
        lappend lines "Vg$index g g$index 0" "Vd$index d d$index 0"
        lappend lines "X$index d$index g$index s b sky130_fd_pr__$device\
            W=[dict get $size w] L=[dict get $size l] nf=1"
    }

    set currents {}
    set gm {}
    set cgg {}
    set gds {}
    for {set i 1} {$i <= [llength $sizes]} {incr i} {
        lappend currents "i(vd$i)"
        lappend gm "gm_$i"
        lappend cgg "cgg_$i"
        lappend gds "gds_$i"
    }

    lappend lines ".control" "set wr_singlescale" "set numdgt=15"
    set case 0
    foreach bias [biases $plan] {
        lassign $bias vds vsb
        incr case
        lappend lines "* bias $case: vds $vds vsb $vsb"
        lappend lines "unset appendwrite" "alter vg acmag = 1" "alter vd acmag = 0"
        lappend lines "alter vd dc = [expr {$sign * $vds}]" "alter vb dc = [expr {-$sign * $vsb}]"
        lappend lines "dc vg 0 [expr {$sign * [dict get $plan vgs_max]}] [expr {$sign * $step}]"
        lappend lines "wrdata dc_$case.txt $currents" "destroy all"
        lappend lines "set appendwrite" "let k = 0" "while k < $points"
        lappend lines "  let vgk = [expr {$sign * $step}] * k" "  alter vg dc = vgk"
        lappend lines "  ac lin 1 $ac_hz $ac_hz"
        for {set i 1} {$i <= [llength $sizes]} {incr i} {
            lappend lines "  let gm_$i = real(i(vd$i))"
            lappend lines "  let cgg_$i = imag(i(vg$i)) / (2 * pi * $ac_hz)"
        }
        lappend lines "  wrdata ac_$case.txt $gm $cgg" "  destroy" "  let k = k + 1" "end"
        lappend lines "alter vg acmag = 0" "alter vd acmag = 1"
        lappend lines "let k = $ratio" "while k < [expr {$points - 1}]"
        lappend lines "  let vgk = [expr {$sign * $step}] * k" "  alter vg dc = vgk"
        lappend lines "  ac lin 1 $ac_hz $ac_hz"
        for {set i 1} {$i <= [llength $sizes]} {incr i} {
            lappend lines "  let gds_$i = real(i(vd$i))"
        }
        lappend lines "  wrdata gds_$case.txt $gds" "  destroy" "  let k = k + $ratio" "end"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Numbers of a wrdata file: ROWS lines of COLUMNS values each.
proc lucidgmc::charts::read_columns {path rows columns} {
    if {![file readable $path]} {
        error "charts: ngspice wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "charts: $path: a line holds [llength $fields] values instead of $columns"
        }
        foreach field $fields {
            if {![lucidgmc::runs::finite $field]} {
                error "charts: $path: '$field' is not a number"
            }
        }
        lappend table $fields
    }
    if {[llength $table] != $rows} {
        error "charts: $path holds [llength $table] lines instead of $rows"
    }
    return $table
}

# pickers

# index of the greatest value, the first of equal ones
proc lucidgmc::charts::peak {values} {
    if {[llength $values] == 0} {
        error "charts: no values to take a peak of"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# First falling zero crossing at or after FROM, as the fractional index where the straight line
# between the two neighbours crosses zero; "" where the values never fall through zero.
proc lucidgmc::charts::falling_zero {values {from 0}} {
    for {set i $from} {$i < [llength $values] - 1} {incr i} {
        set here [lindex $values $i]
        set next [lindex $values [expr {$i + 1}]]
        if {$here > 0 && $next <= 0} {
            return [expr {$i + double($here) / ($here - $next)}]
        }
    }
    return ""
}

# First index at or after FROM where VALUES fall below LEVEL, as a fractional index between that
# point and the one before; "" where they never do.
proc lucidgmc::charts::falls_below {values level {from 0}} {
    for {set i [expr {max($from, 1)}]} {$i < [llength $values]} {incr i} {
        set here [lindex $values $i]
        if {$here < $level} {
            set before [lindex $values [expr {$i - 1}]]
            if {$before < $level} {
                return [expr {$i - 1}]
            }
            return [expr {$i - 1 + double($before - $level) / ($before - $here)}]
        }
    }
    return ""
}

# A positive value between samples, geometric in the fraction.
proc lucidgmc::charts::geometric {values position} {
    set i [expr {int(floor($position))}]
    set fraction [expr {$position - $i}]
    if {$fraction == 0} {
        return [lindex $values $i]
    }
    set low [lindex $values $i]
    set high [lindex $values [expr {$i + 1}]]
    return [expr {$low * pow($high / $low, $fraction)}]
}

# curves

# One curve from the raw runs. The sweep's end points have no central difference and are dropped;
# the table keeps every table_step.
proc lucidgmc::charts::curve {plan device corner size bias currents gm cgg gds} {
    lassign $bias vds vsb
    set sign [polarity $device]
    set step [dict get $plan vgs_step]
    set ratio [steps plan table_step [dict get $plan table_step] $step]
    set points [llength $currents]
    set temp [dict get $plan temp]
    set ut [thermal_voltage $temp]
    set name "$device [dict get $size l]/[dict get $size w] at $corner, vds $vds vsb $vsb"

    # drain current and derivatives on the 1 mV grid
    set id {}
    foreach value $currents {
        set value [expr {$sign * $value}]
        if {$value <= 0} {
            error "charts: $name: drain current $value is not positive"
        }
        lappend id $value
    }
    set gm_id {}
    set gm2 {}
    set gm3 {}
    for {set k 1} {$k < $points - 1} {incr k} {
        set below [lindex $gm [expr {$k - 1}]]
        set here [lindex $gm $k]
        set above [lindex $gm [expr {$k + 1}]]
        lappend gm_id [expr {$here / [lindex $id $k]}]
        lappend gm2 [expr {($above - $below) / (2.0 * $step)}]
        lappend gm3 [expr {($above - 2.0 * $here + $below) / ($step * $step)}]
    }
    set inner_id [lrange $id 1 end-1]

    # slope factor, specific current and the gm3 zero crossing
    set top [peak $gm_id]
    set slope [expr {1.0 / ($ut * [lindex $gm_id $top])}]
    set normalized {}
    foreach value $gm_id {
        lappend normalized [expr {$value * $slope * $ut}]
    }
    set at_two [falls_below $normalized 0.5 $top]
    if {$at_two eq ""} {
        error "charts: $name: gm*n*UT/ID never falls to 0.5 (IC = 2) in the sweep"
    }
    set specific [expr {[geometric $inner_id $at_two] / 2.0}]
    set crossing [falling_zero $gm3 $top]
    if {$crossing eq ""} {
        set zero_vgs none
        set zero_ic none
    } else {
        set zero_vgs [format %.6g [expr {($crossing + 1) * $step}]]
        set zero_ic [format %.6g [expr {[geometric $inner_id $crossing] / $specific}]]
    }

    # table rows
    set width [expr {[dict get $size w] * 1e-6}]
    set rows {}
    set table_index 0
    for {set k $ratio} {$k < $points - 1} {incr k $ratio} {
        set inner [expr {$k - 1}]
        set current [lindex $id $k]
        set transconductance [lindex $gm $k]
        set output [lindex $gds $table_index]
        set capacitance [lindex $cgg $k]
        if {$output <= 0 || $capacitance <= 0} {
            error "charts: $name: gds $output or Cgg $capacitance not positive at step $k"
        }
        lappend rows [list \
            [expr {[dict get $size l] * 1e-6}] $vds $vsb [expr {$k * $step}] \
            [expr {$current / $width}] [expr {$current / $specific}] \
            [lindex $gm_id $inner] [expr {[lindex $gm2 $inner] / $current}] \
            [expr {[lindex $gm3 $inner] / $current}] [expr {$transconductance / $output}] \
            [expr {$transconductance / (2.0 * acos(-1) * $capacitance)}]]
        incr table_index
    }
    if {$table_index != [llength $gds]} {
        error "charts: $name: [llength $gds] gds points for $table_index table rows"
    }

    set summary [list $device $corner $temp [expr {[dict get $size l] * 1e-6}] $width $vds $vsb \
        $slope $specific $zero_vgs $zero_ic [llength $rows]]
    return [dict create summary $summary rows $rows]
}

# The curves of one run folder, in the plan's order of biases and sizes.
proc lucidgmc::charts::collect {plan device corner folder} {
    set step [dict get $plan vgs_step]
    set points [expr {[steps plan vgs_max [dict get $plan vgs_max] $step] + 1}]
    set ratio [steps plan table_step [dict get $plan table_step] $step]
    set table_points [expr {($points - 1) / $ratio - 1}]
    set sizes [dict get $plan devices $device]
    set count [llength $sizes]

    set curves {}
    set case 0
    foreach bias [biases $plan] {
        incr case
        set dc [read_columns [file join $folder dc_$case.txt] $points [expr {1 + $count}]]
        set ac [read_columns [file join $folder ac_$case.txt] $points [expr {1 + 2 * $count}]]
        set output [read_columns [file join $folder gds_$case.txt] $table_points [expr {1 + $count}]]
        for {set i 0} {$i < $count} {incr i} {
            set currents {}
            foreach line $dc { lappend currents [lindex $line [expr {1 + $i}]] }
            set gm {}
            set cgg {}
            foreach line $ac {
                lappend gm [lindex $line [expr {1 + $i}]]
                lappend cgg [lindex $line [expr {1 + $count + $i}]]
            }
            set gds {}
            foreach line $output { lappend gds [lindex $line [expr {1 + $i}]] }
            lappend curves [curve $plan $device $corner [lindex $sizes $i] $bias \
                $currents $gm $cgg $gds]
        }
    }
    return $curves
}

# files

proc lucidgmc::charts::table_path {folder device corner} {
    return [file join $folder ${device}_$corner.csv]
}

proc lucidgmc::charts::curves_path {folder device corner} {
    return [file join $folder ${device}_${corner}_curves.csv]
}

proc lucidgmc::charts::format_row {values} {
    set fields {}
    foreach value $values {
        if {[string is double -strict $value]} {
            lappend fields [format %.6g $value]
        } else {
            lappend fields $value
        }
    }
    return [join $fields ,]
}

proc lucidgmc::charts::write_tables {folder plan_path plan device corner curves} {
    variable columns
    variable curve_columns
    variable generator
    set source "from $plan_path and the [dict get $plan kit] models at $corner, [dict get $plan temp] C"
    file mkdir $folder

    set path [table_path $folder $device $corner]
    set channel [open $path w]
    puts $channel "# written by $generator $source"
    puts $channel [join $columns ,]
    set count 0
    foreach curve $curves {
        foreach row [dict get $curve rows] {
            puts $channel [format_row $row]
            incr count
        }
    }
    puts $channel "# end: rows $count"
    close $channel

    set summary_path [curves_path $folder $device $corner]
    set channel [open $summary_path w]
    puts $channel "# written by $generator $source"
    puts $channel [join $curve_columns ,]
    foreach curve $curves {
        puts $channel [format_row [dict get $curve summary]]
    }
    puts $channel "# end: curves [llength $curves]"
    close $channel
    return [list $path $summary_path]
}

# Build the tables of every device and corner of the plan, or only of ONLY (DEVICE:CORNER
# items), WORKERS runs at a time.
proc lucidgmc::charts::build {plan_path folder {only {}} {workers 0}} {
    set plan [read_plan $plan_path]
    library [dict get $plan kit]
    if {$workers < 1} {
        set workers [lucidgmc::runs::cores]
    }
    set wanted {}
    dict for {device sizes} [dict get $plan devices] {
        foreach corner [dict get $plan corners] {
            lappend wanted $device:$corner
        }
    }
    if {$only ne {}} {
        foreach item $only {
            if {$item ni $wanted} {
                error "charts: $item is not a device and corner of $plan_path"
            }
        }
        set wanted $only
    }

    set jobs {}
    foreach item $wanted {
        lassign [split $item :] device corner
        lappend jobs [dict create name $item deck [deck $plan $device $corner] \
            collect [list [namespace current]::collect $plan $device $corner]]
    }
    set started [clock milliseconds]
    set results [lucidgmc::runs::batches charts $jobs [file join build runs charts] $workers]

    set written {}
    foreach item $wanted curves $results {
        lassign [split $item :] device corner
        lappend written {*}[write_tables $folder $plan_path $plan $device $corner $curves]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "charts: %d runs on %d workers in %.1f s" [llength $jobs] $workers $seconds]
    return $written
}

# reading

proc lucidgmc::charts::read_csv {path header} {
    variable generator
    if {![file readable $path]} {
        error "charts: no table $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![string match "# written by $generator*" [lindex $lines 0]]} {
        error "charts: $path: the first line does not name $generator"
    }
    if {[lindex $lines 1] ne [join $header ,]} {
        error "charts: $path: the header is not '[join $header ,]'"
    }
    set last [lindex $lines end]
    if {![regexp {^# end: (?:rows|curves) (\d+)$} $last -> count]} {
        error "charts: $path: no end line, so the table is truncated"
    }
    set records {}
    foreach line [lrange $lines 2 end-1] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "charts: $path: '$line' holds [llength $fields] fields instead of [llength $header]"
        }
        set record {}
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    if {[llength $records] != $count} {
        error "charts: $path: [llength $records] records where the end line counts $count"
    }
    return $records
}

proc lucidgmc::charts::numeric {path record names} {
    foreach name $names {
        set value [dict get $record $name]
        if {![lucidgmc::runs::finite $value]} {
            error "charts: $path: $name '$value' is not a number"
        }
    }
}

# The curves of one device and corner as a list of dicts: the summary's fields and, under
# columns, each table column as a list.
proc lucidgmc::charts::load {folder device corner} {
    variable columns
    variable curve_columns
    polarity $device
    set table_file [table_path $folder $device $corner]
    set curves_file [curves_path $folder $device $corner]
    set summaries [read_csv $curves_file $curve_columns]
    set rows [read_csv $table_file $columns]

    foreach row $rows {
        numeric $table_file $row $columns
    }
    set curves {}
    set next 0
    foreach summary $summaries {
        numeric $curves_file $summary {temp l w vds vsb n is rows}
        foreach name {gm3_zero_vgs gm3_zero_ic} {
            set value [dict get $summary $name]
            if {$value ne "none" && ![lucidgmc::runs::finite $value]} {
                error "charts: $curves_file: $name '$value' is neither a number nor none"
            }
        }
        if {[dict get $summary device] ne $device || [dict get $summary corner] ne $corner} {
            error "charts: $curves_file holds a curve of [dict get $summary device] at\
                [dict get $summary corner]"
        }
        set count [dict get $summary rows]
        set part [lrange $rows $next [expr {$next + $count - 1}]]
        if {[llength $part] != $count} {
            error "charts: $table_file ends before the curve at l [dict get $summary l]"
        }
        set data [dict create]
        set previous ""
        foreach row $part {
            foreach name {l vds vsb} {
                if {![same [dict get $row $name] [dict get $summary $name]]} {
                    error "charts: $table_file: a row of $name [dict get $row $name] lies in the\
                        curve of $name [dict get $summary $name]"
                }
            }
            set vgs [dict get $row vgs]
            if {$previous ne "" && $vgs <= $previous} {
                error "charts: $table_file: vgs $vgs does not rise from $previous"
            }
            set previous $vgs
            foreach name $columns {
                dict lappend data $name [dict get $row $name]
            }
        }
        incr next $count
        lappend curves [dict merge $summary [dict create columns $data]]
    }
    if {$next != [llength $rows]} {
        error "charts: $table_file holds [expr {[llength $rows] - $next}] rows beyond its curves"
    }
    return $curves
}

proc lucidgmc::charts::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

# The curve at L (m), VDS and VSB.
proc lucidgmc::charts::find_curve {curves l vds vsb} {
    foreach curve $curves {
        if {[same [dict get $curve l] $l] && [same [dict get $curve vds] $vds]
                && [same [dict get $curve vsb] $vsb]} {
            return $curve
        }
    }
    error "charts: no curve at l $l, vds $vds, vsb $vsb"
}

# The table row of a curve at VGS, as a dict of the columns.
proc lucidgmc::charts::row {curve vgs} {
    set columns [dict get $curve columns]
    set index 0
    foreach value [dict get $columns vgs] {
        if {abs($value - $vgs) < 1e-9} {
            set row [dict create]
            dict for {name values} $columns {
                dict set row $name [lindex $values $index]
            }
            return $row
        }
        incr index
    }
    error "charts: the curve at l [dict get $curve l] has no row at vgs $vgs"
}

# lookups

namespace eval lucidgmc::charts {
    variable cache [dict create]
    variable logarithmic {id_w ic}
}

# The curves of a device and corner, read once.
proc lucidgmc::charts::cached {folder device corner} {
    variable cache
    set key [list $folder $device $corner]
    if {![dict exists $cache $key]} {
        dict set cache $key [load $folder $device $corner]
    }
    return [dict get $cache $key]
}

# The row of a curve where COLUMN reaches VALUE, between the two table rows around it. The search
# starts at the gm/ID peak, so the leakage floor below it is passed over. Drain current and IC are
# interpolated on a log scale, the other columns linearly.
proc lucidgmc::charts::at {curve column value} {
    variable logarithmic
    set columns [dict get $curve columns]
    if {![dict exists $columns $column]} {
        error "charts: no column $column"
    }
    set values [dict get $columns $column]
    set log [expr {$column in $logarithmic}]
    if {$log && $value <= 0} {
        error "charts: $column $value is not positive"
    }
    for {set i [peak [dict get $columns gm_id]]} {$i < [llength $values] - 1} {incr i} {
        set low [lindex $values $i]
        set high [lindex $values [expr {$i + 1}]]
        if {($low - $value) * ($high - $value) > 0 || $low == $high} continue
        if {$log} {
            set fraction [expr {log($value / $low) / log($high / $low)}]
        } else {
            set fraction [expr {($value - $low) / double($high - $low)}]
        }
        set row [dict create]
        dict for {name list} $columns {
            set a [lindex $list $i]
            set b [lindex $list [expr {$i + 1}]]
            if {$name in $logarithmic && $a > 0 && $b > 0} {
                dict set row $name [expr {$a * pow($b / $a, $fraction)}]
            } else {
                dict set row $name [expr {$a + $fraction * ($b - $a)}]
            }
        }
        return $row
    }
    error [format "charts: the curve at l %g, vds %g, vsb %g never reaches %s = %g above its gm/ID peak" \
        [dict get $curve l] [dict get $curve vds] [dict get $curve vsb] $column $value]
}

# The two grid values around X and the weight of the upper one; X on the grid gives itself twice.
# Up to 0.1 V past either end the two end values are extended straight, which is how a
# cascode's VSB of 0.36 V is read from charts that stop at 0.3 V.
proc lucidgmc::charts::bracket {grid x what} {
    set grid [lsort -real -unique $grid]
    foreach value $grid {
        if {abs($value - $x) < 1e-9} { return [list $value $value 0.0] }
    }
    for {set i 0} {$i < [llength $grid] - 1} {incr i} {
        set low [lindex $grid $i]
        set high [lindex $grid [expr {$i + 1}]]
        if {$x > $low && $x < $high} {
            return [list $low $high [expr {($x - $low) / ($high - $low)}]]
        }
    }
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {[llength $grid] >= 2 && $x > $last && $x <= $last + 0.1 + 1e-9} {
        set low [lindex $grid end-1]
        return [list $low $last [expr {($x - $low) / ($last - $low)}]]
    }
    if {[llength $grid] >= 2 && $x < $first && $x >= $first - 0.1 - 1e-9} {
        set high [lindex $grid 1]
        return [list $first $high [expr {($x - $first) / ($high - $first)}]]
    }
    error "charts: $what $x lies more than 0.1 V outside the charts' $first to $last V"
}

# The operating point of DEVICE at CORNER, length L (um), VDS and VSB where COLUMN is VALUE:
# bilinear between the charted biases around VDS and VSB.
proc lucidgmc::charts::point {folder device corner l vds vsb column value} {
    set curves [cached $folder $device $corner]
    set length [expr {$l * 1e-6}]
    set grid_vds {}
    set grid_vsb {}
    foreach curve $curves {
        if {[same [dict get $curve l] $length]} {
            lappend grid_vds [dict get $curve vds]
            lappend grid_vsb [dict get $curve vsb]
        }
    }
    if {$grid_vds eq {}} {
        error "charts: [curves_path $folder $device $corner] has no curve at L = $l um"
    }
    lassign [bracket $grid_vds $vds VDS] vds_low vds_high vds_weight
    lassign [bracket $grid_vsb $vsb VSB] vsb_low vsb_high vsb_weight
    set result [dict create]
    foreach {x wx} [list $vds_low [expr {1.0 - $vds_weight}] $vds_high $vds_weight] {
        foreach {y wy} [list $vsb_low [expr {1.0 - $vsb_weight}] $vsb_high $vsb_weight] {
            set weight [expr {$wx * $wy}]
            if {$weight == 0} continue
            set row [at [find_curve $curves $length $x $y] $column $value]
            dict for {name number} $row {
                if {$name in {l vds vsb}} continue
                if {![dict exists $result $name]} { dict set result $name 0.0 }
                dict set result $name [expr {[dict get $result $name] + $weight * $number}]
            }
        }
    }
    return $result
}
