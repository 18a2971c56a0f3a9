* lin_ota testbench, reference: ref_ota driven as lin_ota is, two-tone IM3 once per deck run

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vdrive DRIVE 0 0.9

* differential drive, half of sig on each side about 0.9 V, through the source resistance
Vt1 sig t1 dc 0 sin(0 0.05 10Meg)
Vt2 t1 0 dc 0 sin(0 0.05 11Meg)
Epr RINPS DRIVE sig 0 0.5
Enr RINNS DRIVE sig 0 -0.5
Rspr RINPS RINP {$RSOURCE}
Rsnr RINNS RINN {$RSOURCE}

Xref VDD VSS RINP RINN ROUTP ROUTN VCM rcmfb rcmfb ref_ota
Rloadr ROUTP ROUTN 2k
Cpr ROUTP 0 1p
Cnr ROUTN 0 1p

.control
option klu
source $ROOT/benches/lin_ota_tran.ctl
set twotone_p = routp
set twotone_n = routn
source $ROOT/benches/twotone.ctl
echo ref_im3_dbc = $twotone_im3_dbc
echo ref_floor_dbc = $twotone_floor_dbc
.endc
.end
