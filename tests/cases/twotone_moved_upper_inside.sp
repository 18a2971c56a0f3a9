* twotone: tone bins 509 and 510, the upper product at bin 511, and no transient
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=509e6 f2=510e6 rload=1000
.include $ROOT/tests/cases/twotone_cubic.inc

.control
op
set twotone_low_bin = 509
set twotone_high_bin = 510
set twotone_floor_bins = ( 500 501 )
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
