# bal_ladder: binary balance ladder behind the fixed part, with its switches and their inverters

source [file join [file dirname [info script]] lib.tcl]

lay::cell bal_ladder {a IN VCM VDD VSS bal0 bal1 bal2 bal3} {
    lay::sized_by lin_ota
    lay::row

    # Every branch and the fixed part are spread symmetrically about RB3 in the middle, so that
    # each centroid sits on the row's centre and a gradient leaves the ratios alone.
    lay::units bal_unit {
        RF  {IN a}
        RB0 {a s0}
        RB1 {a s1}
        RB2 {a s2}
        RB3 {a s3}
    } {
        RB2 RB0 RB1 RB0 RF RB0 RB1 RB0
        RB3
        RB0 RB1 RB0 RF RB0 RB1 RB0 RB2
    }

    # switches in binary weight, then the inverters
    lay::scaled bal_switch 8 {MI3 {s3 bal3 IN}  MV3 {s3 nbal3 VCM}}
    lay::scaled bal_switch 4 {MI2 {s2 bal2 IN}  MV2 {s2 nbal2 VCM}}
    lay::scaled bal_switch 2 {MI1 {s1 bal1 IN}  MV1 {s1 nbal1 VCM}}
    lay::scaled bal_switch 1 {MI0 {s0 bal0 IN}  MV0 {s0 nbal0 VCM}}
    lay::group bal_inv_n {
        MN0 {nbal0 bal0 VSS}  MN1 {nbal1 bal1 VSS}  MN2 {nbal2 bal2 VSS}  MN3 {nbal3 bal3 VSS}
    }
    lay::group bal_inv_p {
        MP0 {nbal0 bal0 VDD}  MP1 {nbal1 bal1 VDD}  MP2 {nbal2 bal2 VDD}  MP3 {nbal3 bal3 VDD}
    }
}
