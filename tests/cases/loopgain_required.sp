* loop gain: deck that needs a unity crossing for pm_deg, as ref_ota.sp, on a loop under unity
.param gain=0.141 rin=20k c1=0.1p
.include $ROOT/tests/cases/loopgain_loop.inc
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
if $loopgain_crosses eq 0
  echo loopgain error: the loop gain peaks at $loopgain_peak_db dB and has no unity crossing for pm_deg
  quit 1
end
echo pm_deg = $loopgain_pm_deg
echo unity_hz = $loopgain_unity_hz
echo dc_db = $loopgain_dc_db
.endc
.end
