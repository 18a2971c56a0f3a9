* lin_ota: one two-tone transient on the default solver and one on KLU, at the tt codes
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
let lin_bal = 7
let lin_rc = 37
source $ROOT/benches/lin_ota_codes.ctl
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
source $ROOT/benches/twotone.ctl
echo im3_sparse_dbc = $twotone_im3_dbc
option klu
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
source $ROOT/benches/twotone.ctl
echo im3_klu_dbc = $twotone_im3_dbc
.endc
.end
