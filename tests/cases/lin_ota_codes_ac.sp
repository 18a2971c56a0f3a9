* lin_ota: what each code does at 1 kHz and 10 MHz. The direct path is seen at the tap of R1,
* where the Rc network hangs, and the aux path at the aux gates, where the balance ladder acts.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include $CELLS/gmc_ota.spice
.include $CELLS/gmc_bias.spice
.include $CELLS/lin_net.spice
.include $CELLS/rc_ladder.spice
.include $CELLS/bal_ladder.spice
.include $CELLS/lin_ota.spice
.include $ROOT/benches/lin_ota_dut.inc
.control
set lin_rc_bits = 6
set lin_bal_bits = 4
setplot new
set home = $curplot

* every Rc code at balance code 7
let rc_phase = vector(64)
let rc_weight = vector(64)
let code = 0
while code lt 64
  let lin_bal = 7
  let lin_rc = code
  source $ROOT/benches/lin_ota_codes.ctl
  ac lin 1 1k 1k
  let weight_now = mag((v(xdut.mp) - v(xdut.mn)) / (v(inp) - v(inn)))
  set low_plot = $curplot
  ac lin 1 10Meg 10Meg
  let phase_now = 180 * cph((v(xdut.tp) - v(xdut.tn)) / (v(inp) - v(inn))) / pi
  set ac_plot = $curplot
  setplot $home
  let rc_phase[code] = {$ac_plot}.phase_now
  let rc_weight[code] = {$low_plot}.weight_now
  destroy $low_plot
  let shown = rc_phase[code]
  echo "rc_{$&code}_phase_deg = $&shown"
  let shown = rc_weight[code]
  echo "rc_{$&code}_weight = $&shown"
  destroy $ac_plot
  let code = code + 1
end

* every balance code at Rc code 37
let bal_phase = vector(16)
let bal_weight = vector(16)
let code = 0
while code lt 16
  let lin_bal = code
  let lin_rc = 37
  source $ROOT/benches/lin_ota_codes.ctl
  ac lin 1 1k 1k
  let weight_now = mag((v(xdut.ap) - v(xdut.an)) / (v(inp) - v(inn)))
  set low_plot = $curplot
  ac lin 1 10Meg 10Meg
  let phase_now = 180 * cph((v(xdut.ap) - v(xdut.an)) / (v(inp) - v(inn))) / pi
  set ac_plot = $curplot
  setplot $home
  let bal_phase[code] = {$ac_plot}.phase_now
  let bal_weight[code] = {$low_plot}.weight_now
  destroy $low_plot
  let shown = bal_weight[code]
  echo "bal_{$&code}_weight = $&shown"
  let shown = bal_phase[code]
  echo "bal_{$&code}_phase_deg = $&shown"
  destroy $ac_plot
  let code = code + 1
end

* summaries
let moved = 0
let most = 0
let code = 1
while code lt 64
  if abs(rc_phase[code] - rc_phase[code - 1]) gt 1e-3
    let moved = moved + 1
  end
  let change = 100 * abs(rc_weight[code] / rc_weight[0] - 1)
  if change gt most
    let most = change
  end
  let code = code + 1
end
echo rc_phase_steps_moved = $&moved
echo rc_weight_most_pct = $&most
let span = vecmax(rc_phase) - vecmin(rc_phase)
echo rc_phase_span_deg = $&span

let moved = 0
let code = 1
while code lt 16
  if abs(bal_weight[code] / bal_weight[code - 1] - 1) gt 1e-3
    let moved = moved + 1
  end
  let code = code + 1
end
echo bal_weight_steps_moved = $&moved
let spread = vecmax(bal_phase) - vecmin(bal_phase)
echo bal_phase_spread_deg = $&spread
let span = 100 * (vecmax(bal_weight) / vecmin(bal_weight) - 1)
echo bal_weight_span_pct = $&span
.endc
.end
