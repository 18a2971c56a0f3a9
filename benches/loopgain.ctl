*ng_script
* Loop gain by Tian's method. The deck holds `Vprb X Y dc 0 ac 0` and `Iprb 0 X dc 0 ac 0`,
* with X the driving side, and sets loopgain_node to X (other probe names in loopgain_vsource
* and loopgain_isource). It sets $loopgain_peak_db, $loopgain_dc_db and $loopgain_crosses, and for
* a loop that crosses unity $loopgain_pm_deg and $loopgain_unity_hz, or quits with status 1.

set loopgain_caller = $curplot
unset loopgain_pm_deg loopgain_unity_hz loopgain_dc_db loopgain_peak_db loopgain_crosses

* probe names
set loopgain_voltage_probe = vprb
if $?loopgain_vsource
  set loopgain_voltage_probe = $loopgain_vsource
end
set loopgain_current_probe = iprb
if $?loopgain_isource
  set loopgain_current_probe = $loopgain_isource
end

* probe present
if not $?loopgain_node
  echo loopgain error: loopgain_node is not set
  quit 1
end
let loopgain_probe = 0
let loopgain_probe = 1 + 0 * @{$loopgain_voltage_probe}[acmag] + 0 * @{$loopgain_current_probe}[acmag]
if loopgain_probe eq 0
  echo loopgain error: the deck has no probe sources $loopgain_voltage_probe and $loopgain_current_probe
  quit 1
end

* voltage, then current injection
alter $loopgain_voltage_probe acmag=1
alter $loopgain_current_probe acmag=0
ac dec 40 10k 10G
set loopgain_voltage = $curplot
alter $loopgain_voltage_probe acmag=0
alter $loopgain_current_probe acmag=1
ac dec 40 10k 10G
set loopgain_current = $curplot
alter $loopgain_current_probe acmag=0

let loopgain_vx1 = {$loopgain_voltage}.v($loopgain_node)
let loopgain_ix1 = {$loopgain_voltage}.i($loopgain_voltage_probe)
let loopgain_vx2 = v($loopgain_node)
let loopgain_ix2 = i($loopgain_voltage_probe)
let loopgain = -1 / (1 - 1 / (2 * (loopgain_ix1 * loopgain_vx2 - loopgain_vx1 * loopgain_ix2) + loopgain_vx1 + loopgain_ix2))
let loopgain_db = db(loopgain)
let loopgain_deg = 180 * cph(loopgain) / pi

* A failed sweep leaves the older plot current and a failed let makes no vector, so we check
* that both sweeps ran and gave a loop gain at every frequency.
let loopgain_have = 0
let loopgain_have = length({$loopgain_voltage}.frequency) eq length(frequency) and length(loopgain_db) eq length(frequency) and length(loopgain_deg) eq length(frequency)
if loopgain_have eq 0
  echo loopgain error: the two sweeps give no loop gain at node $loopgain_node
  quit 1
end

* gain at the lowest frequency and peak gain
let loopgain_dc = loopgain_db[0]
let loopgain_peak = vecmax(loopgain_db)
set loopgain_dc_db = "$&loopgain_dc"
set loopgain_peak_db = "$&loopgain_peak"

* negative feedback has a loop gain near 0 degrees at low frequency
let loopgain_low_deg = loopgain_deg[0]
if abs(loopgain_low_deg) gt 90
  echo loopgain error: the phase of the loop gain at 10 kHz is $&loopgain_low_deg degrees, the loop is not negative feedback
  quit 1
end

* A loop that starts under unity has no margin to report, unless it rises above unity later
* in the sweep, where a crossing on the way down would give a margin that means nothing.
if loopgain_dc le 0
  if loopgain_peak gt 0
    echo loopgain error: the loop gain is $&loopgain_dc dB at 10 kHz and rises above unity to $&loopgain_peak dB later in the sweep
    quit 1
  end
  set loopgain_crosses = 0
else
  if loopgain_db[length(loopgain_db) - 1] ge 0
    echo loopgain error: the loop gain is still above unity at 10 GHz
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
  set loopgain_pm_deg = "$&loopgain_margin"
  set loopgain_unity_hz = "$&loopgain_unity"
  set loopgain_crosses = 1
end

setplot $loopgain_caller
destroy $loopgain_voltage $loopgain_current
