* twotone: a floor bin at 512
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=20e6 f2=21e6 rload=1000
.include $ROOT/tests/cases/twotone_cubic.inc

.control
op
set twotone_low_bin = 20
set twotone_high_bin = 21
set twotone_floor_bins = ( 15 16 25 512 )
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
