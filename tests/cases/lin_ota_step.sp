* lin_ota: the bench's two-tone transient beside one at a sixteenth of the sample interval, at tt
* and at codes whose IM3 lies near the -58 dBc row
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include $ROOT/build/cells/gmc_ota.spice
.include $ROOT/build/cells/gmc_bias.spice
.include $ROOT/build/cells/lin_net.spice
.include $ROOT/build/cells/rc_ladder.spice
.include $ROOT/build/cells/bal_ladder.spice
.include $ROOT/build/cells/lin_ota.spice
.include $ROOT/benches/lin_ota_dut.inc
.control
set lin_rc_bits = 6
set lin_bal_bits = 4
let lin_bal = 14
let lin_rc = 32
source $ROOT/benches/lin_ota_codes.ctl
option klu
setcs lin_root = $ROOT
source $ROOT/benches/lin_ota_tran.ctl
source $ROOT/benches/twotone.ctl
echo im3_bench_dbc = $twotone_im3_dbc
tran 0.9765625n 1.4990234375u 0.5u 0.06103515625n
source $ROOT/benches/twotone.ctl
echo im3_fine_dbc = $twotone_im3_dbc
.endc
.end
