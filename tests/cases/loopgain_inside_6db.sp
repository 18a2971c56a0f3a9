* loop gain: two-pole loop, peak loop gain just under -6 dB
.param gain=0.0743 rin=20k c1=0.1p
.include $ROOT/tests/cases/loopgain_loop.inc
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
echo dc_db = $loopgain_dc_db
echo peak_db = $loopgain_peak_db
echo crosses = $loopgain_crosses
echo pm_set = $?loopgain_pm_deg
.endc
.end
