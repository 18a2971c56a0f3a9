* twotone: an 80 dB floor limit, leakage at 16 MHz 0.2 dB inside it
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=10e6 f2=11e6 rload=1000
.param leak5_db=-110 leak16_db=-80.2
.include $ROOT/tests/cases/twotone_cubic.inc
* Currents at empty bins, set in dB below the tones
.param tone={a1*amp + 2.25*a3*amp*amp*amp}
Ileak5 outn outp sin(0 {tone*pwr(10, leak5_db/20)} 5e6)
Ileak16 outn outp sin(0 {tone*pwr(10, leak16_db/20)} 16e6)

.control
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
set twotone_floor_db = 80
source $ROOT/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
echo floor_dbc = $twotone_floor_dbc
let floor_db_left = 0
if $?twotone_floor_db
  let floor_db_left = 1
end
echo floor_db_left = $&floor_db_left
.endc
.end
