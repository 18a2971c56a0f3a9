* lin_ota CMFB margin: both loops cross, the main loop with the smaller margin
.param main_gain=30 aux_gain=10
.include $ROOT/tests/cases/loopgain_two_loops.inc
.control
set loopgain_vsource = Vprbm
set loopgain_isource = Iprbm
set loopgain_node = am
source $ROOT/benches/loopgain.ctl
set lin_main_crosses = $loopgain_crosses
if $loopgain_crosses eq 1
  set lin_main_pm = "$loopgain_pm_deg"
  echo main_pm_deg = $loopgain_pm_deg
end

set loopgain_vsource = Vprba
set loopgain_isource = Iprba
set loopgain_node = aa
source $ROOT/benches/loopgain.ctl
set lin_aux_crosses = $loopgain_crosses
if $loopgain_crosses eq 1
  set lin_aux_pm = "$loopgain_pm_deg"
  echo aux_pm_deg = $loopgain_pm_deg
end

source $ROOT/benches/lin_ota_margin.ctl
.endc
.end
