* res_high_po and cap_mim_m3_1 at the typical and crossing passive corners (second review, case 1)

.control
set num_threads=1

* circbyline lowercases its lines, which breaks the path to sky130A, so we load the
* library by a relative name from the PDK folder ($PDK_ROOT is /opt/pdk here).
cd /opt/pdk/sky130A/libs.tech/combined

set rnominal = 0
set cnominal = 0
foreach corner tt hh ll
  circbyline * passives at $corner
  circbyline .lib sky130.lib.spice $corner
  circbyline vr r 0 dc 1
  circbyline xr r 0 0 sky130_fd_pr__res_high_po w=1.41 l=8
  circbyline vc c 0 dc 0 ac 1
  circbyline xc c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
  circbyline .end

  op
  let resistance = -1 / i(vr)
  set rnow = $&resistance

  ac lin 1 1meg 1meg
  let capacitance = 1e15 * mag(i(vc)) / (2 * pi * 1meg)
  set cnow = $&capacitance

  if $rnominal = 0
    set rnominal = $rnow
    set cnominal = $cnow
  end
  let rratio = $rnow / $rnominal
  let cratio = $cnow / $cnominal
  let fc = 20 / (rratio * cratio)
  echo $corner r_ohm = $rnow c_ff = $cnow r_ratio = $&rratio c_ratio = $&cratio fc_const_gmr_mhz = $&fc
  remcirc
end
quit
.endc

.end
