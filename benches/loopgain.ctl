*ng_script
* Loop gain by Tian's method. The deck holds `Vprb X Y dc 0 ac 0` and `Iprb 0 X dc 0 ac 0`,
* with X the driving side, and sets loopgain_node to X. It leaves $loopgain_pm_deg and the caller's plot.

set loopgain_caller = $curplot

* probe present
let loopgain_probe = 0
let loopgain_probe = 1 + 0 * @vprb[acmag] + 0 * @iprb[acmag]
if loopgain_probe eq 0
  echo loopgain error: the deck has no probe sources vprb and iprb
  quit 1
end

* voltage, then current injection
alter vprb acmag=1
alter iprb acmag=0
ac dec 40 10k 10G
set loopgain_voltage = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10k 10G
set loopgain_current = $curplot
alter iprb acmag=0

let loopgain_vx1 = {$loopgain_voltage}.v($loopgain_node)
let loopgain_ix1 = {$loopgain_voltage}.i(vprb)
let loopgain_vx2 = v($loopgain_node)
let loopgain_ix2 = i(vprb)
let loopgain = -1 / (1 - 1 / (2 * (loopgain_ix1 * loopgain_vx2 - loopgain_vx1 * loopgain_ix2) + loopgain_vx1 + loopgain_ix2))
let loopgain_db = db(loopgain)
let loopgain_deg = 180 * cph(loopgain) / pi

* a loop must have gain at the lowest frequency and lose it within the sweep
let loopgain_low_db = loopgain_db[0]
if loopgain_low_db le 0
  echo loopgain error: the loop gain at 10 kHz is $&loopgain_low_db dB, so there is no unity crossing
  quit 1
end
if loopgain_db[length(loopgain_db) - 1] ge 0
  echo loopgain error: the loop gain is still above unity at 10 GHz
  quit 1
end

* negative feedback has a loop gain near 0 degrees at low frequency
let loopgain_low_deg = loopgain_deg[0]
if abs(loopgain_low_deg) gt 90
  echo loopgain error: the phase of the loop gain at 10 kHz is $&loopgain_low_deg degrees, the loop is not negative feedback
  quit 1
end

* first unity crossing
let loopgain_index = 0
while loopgain_db[loopgain_index + 1] gt 0
  let loopgain_index = loopgain_index + 1
end
let loopgain_above = loopgain_db[loopgain_index]
let loopgain_below = loopgain_db[loopgain_index + 1]
let loopgain_share = loopgain_above / (loopgain_above - loopgain_below)
let loopgain_phase = loopgain_deg[loopgain_index] + loopgain_share * (loopgain_deg[loopgain_index + 1] - loopgain_deg[loopgain_index])
let loopgain_log_f = log10(frequency[loopgain_index]) + loopgain_share * (log10(frequency[loopgain_index + 1]) - log10(frequency[loopgain_index]))
let loopgain_unity = 10 ^ loopgain_log_f
let loopgain_margin = 180 + loopgain_phase
let loopgain_dc = loopgain_db[0]
set loopgain_pm_deg = "$&loopgain_margin"
set loopgain_unity_hz = "$&loopgain_unity"
set loopgain_dc_db = "$&loopgain_dc"

setplot $loopgain_caller
destroy $loopgain_voltage $loopgain_current
