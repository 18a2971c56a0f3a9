* twotone: tones at 5 and 9 MHz, the lower product at bin 1
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=5e6 f2=9e6 rload=1000
.include $ROOT/tests/cases/twotone_cubic.inc

.control
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
set twotone_low_bin = 5
set twotone_high_bin = 9
set twotone_floor_bins = ( 3 7 11 17 )
source $ROOT/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
echo lower_dbc = $twotone_lower_dbc
echo upper_dbc = $twotone_upper_dbc
echo tone10_v = $twotone_tone10_v
echo tone11_v = $twotone_tone11_v
echo floor_dbc = $twotone_floor_dbc
echo im3_sign = $twotone_im3_sign
.endc
.end
