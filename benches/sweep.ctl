*ng_script
* One point of the swing sweep at the codes lin_bal and lin_rc and on the bins sweep_low_bin,
* sweep_high_bin and sweep_floor_bins. It prints the IM3 of lin_ota and ref_ota in the
* testbench's window and in a second window one microsecond later, and the floor of each.

source $sweep_root/benches/lin_ota_codes.ctl

* From 0.3 Vpp up, lin_ota's own 9th- and 11th-order products fill the floor bins, so the outputs
* are measured without the 100 dB floor. The ideal drive must still meet it, which shows the tones
* on their bins, and the later window must give the same IM3, which shows that the cells settled.

* the testbench's window
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
set twotone_low_bin = $sweep_low_bin
set twotone_high_bin = $sweep_high_bin
set twotone_floor_bins = ( $sweep_floor_bins )
set twotone_floor_db = 0
source $sweep_root/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
echo floor_dbc = $twotone_floor_dbc

set twotone_p = routp
set twotone_n = routn
set twotone_low_bin = $sweep_low_bin
set twotone_high_bin = $sweep_high_bin
set twotone_floor_bins = ( $sweep_floor_bins )
set twotone_floor_db = 0
source $sweep_root/benches/twotone.ctl
echo ref_im3_dbc = $twotone_im3_dbc
echo ref_floor_dbc = $twotone_floor_dbc

set twotone_p = inp
set twotone_n = inn
set twotone_low_bin = $sweep_low_bin
set twotone_high_bin = $sweep_high_bin
set twotone_floor_bins = ( $sweep_floor_bins )
source $sweep_root/benches/twotone.ctl
echo drive_floor_dbc = $twotone_floor_dbc
destroy $curplot

* one microsecond later
tran 0.9765625n 2.4990234375u 1.5u 0.244140625n
set twotone_low_bin = $sweep_low_bin
set twotone_high_bin = $sweep_high_bin
set twotone_floor_bins = ( $sweep_floor_bins )
set twotone_floor_db = 0
source $sweep_root/benches/twotone.ctl
echo im3_later_dbc = $twotone_im3_dbc

set twotone_p = routp
set twotone_n = routn
set twotone_low_bin = $sweep_low_bin
set twotone_high_bin = $sweep_high_bin
set twotone_floor_bins = ( $sweep_floor_bins )
set twotone_floor_db = 0
source $sweep_root/benches/twotone.ctl
echo ref_im3_later_dbc = $twotone_im3_dbc
