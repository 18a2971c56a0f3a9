* loop gain: two probes, aux loop measured before the main loop
* main crosses unity, aux peaks near -10 dB
.param main_gain=10 aux_gain=0.0474
.include $ROOT/tests/cases/loopgain_two_loops.inc
.control
set loopgain_vsource = Vprba
set loopgain_isource = Iprba
set loopgain_node = aa
source $ROOT/benches/loopgain.ctl
echo aux_pm_set = $?loopgain_pm_deg
echo aux_dc_db = $loopgain_dc_db
echo aux_peak_db = $loopgain_peak_db
echo aux_crosses = $loopgain_crosses

set loopgain_vsource = Vprbm
set loopgain_isource = Iprbm
set loopgain_node = am
source $ROOT/benches/loopgain.ctl
echo main_pm_deg = $loopgain_pm_deg
echo main_unity_hz = $loopgain_unity_hz
echo main_dc_db = $loopgain_dc_db
echo main_peak_db = $loopgain_peak_db
echo main_crosses = $loopgain_crosses

let probes_ac = abs(@vprbm[acmag]) + abs(@iprbm[acmag]) + abs(@vprba[acmag]) + abs(@iprba[acmag])
echo probes_ac = $&probes_ac
.endc
.end
