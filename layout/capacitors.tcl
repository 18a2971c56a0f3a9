# MIM capacitor plans, sourced by lib.tcl

# Capacitor group: every unit of every device in one row of the kit's cap_mim_m3_1 array, with
# dummies at both ends (one each unless the size gives dummies). A device {INST {top bottom}}
# is n units in parallel. Each unit gets two pins on the channel side: the bottom plate's own
# metal3 at its contact column, and the top plate's metal4 carried out past the plate to a via3.
# A dummy has its plates tied together and to VSS.
proc lay::plan_cap {item facing} {
    variable wire3
    set size [dict get $item size]
    set name [dict get $item name]
    set devices [dict get $item devices]
    if {![dict exists $size n]} { fail "$name has no n" }
    set dummies [end_dummies $name $size 2]

    # plate nets of each unit in array order, {} for a dummy
    set units {}
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend units {} }
    foreach {inst plates} $devices {
        if {[llength $plates] != 2} { fail "$inst needs top and bottom plates, got $plates" }
        for {set k 0} {$k < [units_of $item $inst]} {incr k} { lappend units $plates }
    }
    for {set i 0} {$i < $dummies / 2} {incr i} { lappend units {} }

    set params [dict create w [dict get $size w] l [dict get $size l] nx [llength $units] ny 1 \
                    bconnect 0 tconnect 0]
    set info [gencell sky130_fd_pr__cap_mim_m3_1 $params]
    set contacts [layer_rects $info mimcapcontact]
    set cuts [layer_rects $info via3]
    if {[llength $contacts] != [llength $units] || [llength $cuts] != [llength $units]} {
        fail "$name: found [llength $contacts] plates and [llength $cuts] contact columns\
              for [llength $units] units"
    }
    lassign [dict get $info bbox] bx0 by0 bx1 by1

    # The via3 pad of a top plate keeps 1.34 um plus margin from the MIM edge (capm.11), which
    # lies 0.2 um outside the plate contact. The pad is the m3 of lay::stack under via3.
    set reach 400
    set pad 65
    set up [expr {$facing eq "up"}]
    set contact_y0 [lindex $contacts 0 1]
    set contact_y1 [lindex $contacts 0 3]
    set pad_y [expr {$up ? $contact_y1 + $reach : $contact_y0 - $reach}]
    set edge_y [expr {$up ? $by1 - $wire3 / 2 : $by0 + $wire3 / 2}]
    set margin 100
    set low [expr {$up ? $by0 : $pad_y - $pad}]
    set high [expr {$up ? $pad_y + $pad : $by1}]
    set placement [list $margin [expr {$margin + $by0 - $low}] [dict get $info bbox] 0]

    set rects {}
    set pins {}
    foreach plates $units contact $contacts cut $cuts {
        lassign $contact cx0 cy0 cx1 cy1
        lassign $cut vx0 vy0 vx1 vy1
        set column [expr {($vx0 + $vx1) / 2}]
        set middle [even [expr {($cx0 + $cx1) / 2.0}]]
        set unit_rects {}
        if {$plates eq {}} {
            lappend unit_rects [list metal4 [expr {$cx1 - 100}] $cy0 [expr {$vx0 + 10}] $cy1]
            lappend pins [list VSS [map_x $placement $column] [map_y $placement $edge_y] $facing]
        } else {
            lassign $plates top bottom
            set y0 [expr {$up ? $cy1 - 200 : $pad_y - 50}]
            set y1 [expr {$up ? $pad_y + 50 : $cy0 + 200}]
            lappend unit_rects [list metal4 [expr {$middle - 50}] $y0 [expr {$middle + 50}] $y1] \
                {*}[stack $middle $pad_y m3 m4]
            lappend pins [list $top [map_x $placement $middle] [map_y $placement $pad_y] $facing] \
                [list $bottom [map_x $placement $column] [map_y $placement $edge_y] $facing]
        }
        foreach rect $unit_rects {
            lappend rects [list [lindex $rect 0] {*}[map_rect $placement [lrange $rect 1 4]]]
        }
    }

    # Risers keep off the plates, whose metal3 is the instance's own, and a riser beside the array
    # stays 1.34 um from the MIM edge (capm.11).
    set keepout [list [map_rect $placement [list [expr {$bx0 - 200}] $low [expr {$bx1 + 200}] $high]]]
    set instances [list [list [dict get $info def] [lindex $devices 0] $placement]]
    dict create kind group w [expr {$bx1 - $bx0 + 2 * $margin}] h [expr {$high - $low + 2 * $margin}] \
        rects $rects pins $pins instances $instances keepout $keepout
}
