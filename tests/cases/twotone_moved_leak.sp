* twotone: tones at 20 and 21 MHz, leakage at the floor bin 26 MHz just past the limit
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=20e6 f2=21e6 rload=1000
.param leak26_db=-99.8
.include $ROOT/tests/cases/twotone_cubic.inc
* a current at an empty bin, set in dB below the tones
.param tone={a1*amp + 2.25*a3*amp*amp*amp}
Ileak26 outn outp sin(0 {tone*pwr(10, leak26_db/20)} 26e6)

.control
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
set twotone_low_bin = 20
set twotone_high_bin = 21
set twotone_floor_bins = ( 15 16 25 26 )
source $ROOT/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
echo floor_dbc = $twotone_floor_dbc
.endc
.end
