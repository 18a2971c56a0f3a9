# gmc_ota: folded-cascode OTA core with its CMFB error amplifier

source [file join [file dirname [info script]] lib.tcl]

lay::cell gmc_ota {VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc} {
    # PMOS row and the sense resistors, each half mirrored about the cascodes
    lay::row
    lay::group cm_load  {ML1 {e1 e1 VDD}  ML2 {cmfb_o cmfb_o VDD}}
    lay::group cm_sense {RS2 {OUTN cms}} mirrored
    lay::group src_p    {MP1 {f1 vbp VDD}}
    lay::group src_c    {MC1 {f1 cmfb_i VDD}}
    lay::group casc_p   {MPC1 {OUTN vbpc f1}  MPC2 {OUTP vbpc f2}} centre
    lay::group src_c    {MC2 {f2 cmfb_i VDD}} mirrored
    lay::group src_p    {MP2 {f2 vbp VDD}} mirrored
    lay::group cm_sense {RS1 {OUTP cms}}

    # NMOS row, facing the PMOS row across the shared channel
    lay::row down
    lay::group cm_tail {MET {etail vbn VSS}}
    lay::group cm_in   {ME1 {e1 cms etail}  ME2 {cmfb_o VCM etail}}
    lay::group sink    {MN1 {n1 vbn VSS}}
    lay::group casc_n  {MNC1 {OUTN vbnc n1}}
    lay::group in      {MIN1 {f1 INP tail}  MIN2 {f2 INN tail}} centre
    lay::group casc_n  {MNC2 {OUTP vbnc n2}} mirrored
    lay::group sink    {MN2 {n2 vbn VSS}} mirrored
    lay::group tail    {MT {tail vbn VSS}} mirrored
}
