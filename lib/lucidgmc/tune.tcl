# The tune stage, which writes lin_ota's trims table from the model's start and the search over
# both codes, and the report of the model beside that table

# The tune stage: the model's deepest pair per corner starts the search over both codes on the
# healthy schematic at the five corners, whose deepest pair by the table's rule is recorded with
# the model's start and whether the search moved it. The sources must not change meanwhile.
proc lucidgmc::model::tune {root charts} {
    set before [lucidgmc::trims::digest $root]
    set folder [file join $root build tune]
    file mkdir $folder

    set starts [dict create]
    foreach corner $lucidgmc::trims::corners {
        set result [corner $root $corner $charts]
        lassign [dict get $result best_pair] pair im3
        dict set starts $corner [concat $pair [format %.4f $im3]]
        puts "tune: $corner model's deepest pair [join $pair {, }], [format %.2f $im3] dBc"
    }
    set start_path [file join $folder start.csv]
    set channel [open $start_path w]
    puts -nonewline $channel [lucidgmc::trims::format_table $starts design/lin_ota.sizes.tcl $before \
        "lucid-gmc tune (the model's start)"]
    close $channel

    set here [pwd]
    cd $root
    try {
        catch {exec env LIN_OTA_FORM=both LIN_OTA_TRIMS=$start_path signoff sim signoff/lin_ota.toml ota \
            --schematic --samples 0 > [file join $folder sim.out] 2>@1}
    } finally {
        cd $here
    }
    set channel [open [file join $folder sim.out]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "tune: signoff sim did not finish; see [file join $folder sim.out]"
    }
    if {[lucidgmc::trims::digest $root] ne $before} {
        error "tune: the sources changed while the codes were searched; run the tune stage again"
    }
    set ranges [lucidgmc::trims::ranges $root]
    set picked [lucidgmc::trims::picked [file join $root build signoff lin_ota.sim.ota spec ota] \
        [dict get $ranges bal_codes] [dict get $ranges rc_codes]]
    return [tune_rows $starts $picked]
}

# The table's rows: the picked pair and its IM3, the model's start and whether the search moved it
proc lucidgmc::model::tune_rows {starts picked} {
    set rows [dict create]
    foreach corner $lucidgmc::trims::corners {
        lassign [dict get $picked $corner] bal rc im3
        lassign [dict get $starts $corner] model_bal model_rc
        set moved [expr {$bal != $model_bal || $rc != $model_rc ? "yes" : "no"}]
        dict set rows $corner [list $bal $rc $im3 $model_bal $model_rc $moved]
    }
    return $rows
}

proc lucidgmc::model::write_table {root rows} {
    set text [lucidgmc::trims::format_table $rows design/lin_ota.sizes.tcl [lucidgmc::trims::digest $root] \
        "lucid-gmc tune" {model_bal model_rc moved}]
    set path [file join $root design lin_ota.trims.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The report: per corner the model beside the table, at the recorded balance code and over both
proc lucidgmc::model::report {root charts} {
    set ranges [lucidgmc::trims::ranges $root]
    set table [lucidgmc::trims::read [file join $root design lin_ota.trims.csv] \
        [dict get $ranges bal_codes] [dict get $ranges rc_codes]]
    set lines [list "corner  recorded  ngspice  model at it  model's best Rc there  model's deepest pair  model's ref_ota" \
        "        bal, rc   (dBc)    (dBc)        (code, dBc)            (bal, rc, dBc)        (dBc)"]
    foreach corner $lucidgmc::trims::corners {
        set result [corner $root $corner $charts]
        lassign [dict get $table rows $corner] bal rc
        lassign [dict get $result best_rc] rc_pair rc_im3
        lassign [dict get $result best_pair] pair pair_im3
        lappend lines [format "%-6s  %2d, %2d   %7.2f  %7.2f      %2d, %7.2f            %2d, %2d, %7.2f        %7.2f" \
            $corner $bal $rc [dict get $table im3 $corner] [dict get $result recorded_im3] \
            [lindex $rc_pair 1] $rc_im3 {*}$pair $pair_im3 [dict get $result reference_im3]]
    }
    return [join $lines \n]
}
