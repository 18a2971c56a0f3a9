# rc_ladder: the Rc capacitors and the six-bit trimmed resistor ladder below them

source [file join [file dirname [info script]] lib.tcl]

lay::cell rc_ladder {t VSS rc0 rc1 rc2 rc3 rc4 rc5} {
    lay::sized_by lin_ota

    # wide tracks for the ladder's current, because thin ones add about a percent to Rc
    lay::wide {t top b5 b4 b3 b2 b1} 3

    # capacitor array, then the switches in bit order under the small bits
    lay::row
    lay::group rc_cap {CR {t top}}
    lay::group rc_switch {
        M5 {top rc5 b5}  M4 {b5 rc4 b4}  M3 {b4 rc3 b3}
        M2 {b3 rc2 b2}   M1 {b2 rc1 b1}  M0 {b1 rc0 VSS}
    } units {M4 2 M3 4 M2 8 M1 16 M0 32}

    # the ladder in one array, most significant bit first
    lay::row down
    lay::group rc_segment {
        RS5 {top b5}  RS4 {b5 b4}  RS3 {b4 b3}
        RS2 {b3 b2}   RS1 {b2 b1}  RS0 {b1 VSS}
    } series units {RS5 32 RS4 16 RS3 8 RS2 4 RS1 2 RS0 1}
}
