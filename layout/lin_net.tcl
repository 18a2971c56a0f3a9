# lin_net: input network of both sides, every divider interdigitated between P and N

source [file join [file dirname [info script]] lib.tcl]

lay::cell lin_net {INP INN VCM VSS tp tn mp mn xp xn ap an} {
    lay::sized_by lin_ota

    # k2 bottom strings, the aux dividers and R2, facing the channel above
    lay::row
    lay::units r_aux {
        RXP {xp VCM}
        RXN {xn VCM}
    } {RXP RXN RXN RXP}
    lay::units k2_bottom {
        RBAP {ap VCM}  RBBP {ap VCM}
        RBAN {an VCM}  RBBN {an VCM}
    } {
        RBAP RBAN RBBN RBBP  RBAP RBAN RBBN RBBP
        RBBP RBBN RBAN RBAP  RBBP RBBN RBAN RBAP
    } centre
    lay::units r2 {
        R2P {mp xn}
        R2N {mn xp}
    } {R2P R2N}

    # k2 top strings and R1, facing down into the same channel
    lay::row down
    lay::units r1 {
        R1AP {INP tp}  R1APG {mp tp}  R1BP {INP tp}  R1BPG {mp tp}
        R1AN {INN tn}  R1ANG {mn tn}  R1BN {INN tn}  R1BNG {mn tn}
    } {R1AP R1AN R1ANG R1APG R1BPG R1BNG R1BN R1BP}
    lay::units k2_top {
        RTAP {INP ap}  RTBP {INP ap}
        RTAN {INN an}  RTBN {INN an}
    } {
        RTAP RTAN RTBN RTBP  RTAP RTAN RTBN RTBP  RTAP RTAN
        RTBN RTBP  RTBP RTBN RTAN RTBP  RTAP RTBN RTAN RTAP
    } centre
}
