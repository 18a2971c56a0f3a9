# ref_ota: gmc_ota and gmc_bias behind the 1/3 input divider

source [file join [file dirname [info script]] lib.tcl]

lay::use gmc_ota gmc_bias

lay::cell ref_ota {VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i} {
    lay::row
    lay::block X2 gmc_bias {VDD VDD VSS VSS vbn vbn vbp vbp vbpc vbpc vbnc vbnc}
    lay::block X1 gmc_ota {
        VDD VDD VSS VSS INP gp INN gn OUTP OUTP OUTN OUTN VCM VCM
        cmfb_o cmfb_o cmfb_i cmfb_i vbn vbn vbp vbp vbpc vbpc vbnc vbnc
    } centre

    # divider halves mirrored about the OTA's axis, facing its inputs
    lay::row down
    lay::group divider {
        RA1 {INP ap}  RA2 {ap gp}  RA3 {gp VCM}
        RA6 {gn VCM}  RA5 {an gn}  RA4 {INN an}
    } centre
}
