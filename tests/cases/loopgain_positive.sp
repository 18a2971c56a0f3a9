* loop gain: two-pole loop, positive feedback
.param gain=-10 rin=20k c1=0.1p
.include $ROOT/tests/cases/loopgain_loop.inc
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
echo pm_deg = $loopgain_pm_deg
echo unity_hz = $loopgain_unity_hz
echo dc_db = $loopgain_dc_db
.endc
.end
