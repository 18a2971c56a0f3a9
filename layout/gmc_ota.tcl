# gmc_ota: folded-cascode OTA core with its CMFB error amplifier

source [file join [file dirname [info script]] lib.tcl]

lay::cell gmc_ota {VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc} {
    # NMOS row
    lay::row
    lay::group in      {MIN1 {f1 INP tail}    MIN2 {f2 INN tail}}
    lay::group casc_n  {MNC1 {OUTN vbnc n1}   MNC2 {OUTP vbnc n2}}
    lay::group sink    {MN1  {n1 vbn VSS}     MN2  {n2 vbn VSS}}
    lay::group tail    {MT   {tail vbn VSS}}
    lay::group cm_in   {ME1  {e1 cms etail}   ME2  {cmfb_o VCM etail}}
    lay::group cm_tail {MET  {etail vbn VSS}}

    # PMOS row and the sense resistors
    lay::row
    lay::group casc_p   {MPC1 {OUTN vbpc f1}   MPC2 {OUTP vbpc f2}}
    lay::group src_p    {MP1  {f1 vbp VDD}     MP2  {f2 vbp VDD}}
    lay::group src_c    {MC1  {f1 cmfb_i VDD}  MC2  {f2 cmfb_i VDD}}
    lay::group cm_sense {RS1  {OUTP cms}       RS2  {OUTN cms}}
    lay::group cm_load  {ML1  {e1 e1 VDD}      ML2  {cmfb_o cmfb_o VDD}}
}
