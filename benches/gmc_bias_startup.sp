* gmc_bias start-up: supply ramp from zero, settled current against the operating point

Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Vss VSS 0 0
Xdut VDD VSS vbn vbp vbpc vbnc gmc_bias

.control

* operating point at full supply
op
let bias_op_ua = -1e6 * i(vdd)
set op_plot = $curplot

* ramp from all nodes at zero
tran 10n 40u uic
meas tran supply_end_a avg i(vdd) from=35u to=40u
let bias_ua = -1e6 * supply_end_a
let start_ratio = bias_ua / {$op_plot}.bias_op_ua
print bias_ua start_ratio
.endc
.end
