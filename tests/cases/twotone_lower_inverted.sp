* twotone: an inverted 9 MHz product larger than the 12 MHz one
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=10e6 f2=11e6 rload=1000
.param spur=-4e-7 spur_f=9e6
.include $ROOT/tests/cases/twotone_cubic.inc
Ispur outn outp sin(0 {spur} {spur_f})

.control
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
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
