* loop gain: two-pole loop, loop gain just over unity
.param gain=0.159 rin=20k c1=0.1p
.include $ROOT/tests/cases/loopgain_loop.inc
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
echo pm_deg = $loopgain_pm_deg
echo unity_hz = $loopgain_unity_hz
echo dc_db = $loopgain_dc_db
echo peak_db = $loopgain_peak_db
echo crosses = $loopgain_crosses
.endc
.end
