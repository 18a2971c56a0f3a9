# gmc_bias: constant-gm bias with its start-up

source [file join [file dirname [info script]] lib.tcl]

lay::cell gmc_bias {VDD VSS vbn vbp vbpc vbnc} {
    # PMOS row
    lay::row
    lay::group core_p   {MB3 {nb1 vbp VDD}    MB4 {vbp vbp VDD}}
    lay::group out_p    {MB5 {vbn vbp VDD}    MB9 {vbnc vbp VDD}}
    lay::group casc_pd  {MB8 {vbpc vbpc VDD}}
    lay::group start_pu {MS1 {su VSS VDD}}

    # NMOS row and the bias resistor, facing the PMOS row
    lay::row down
    lay::group core_n   {MB1  {nb1 nb1 VSS}}
    lay::group core_nk  {MB2  {vbp nb1 rs}}
    lay::group res      {RB   {rs VSS}}
    lay::group diode_n  {MB6  {vbn vbn VSS}    MB7 {vbpc vbn VSS}}
    lay::group casc_nd  {MB10 {vbnc vbnc VSS}}
    lay::group start_dn {MS2  {su nb1 VSS}}
    lay::group start_in {MS3  {vbp su nb1}}
}
