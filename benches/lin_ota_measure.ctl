*ng_script
* The two-tone transient at the codes lin_bal and lin_rc of the search's plot. Leaves the IM3 and
* both product phasors in $lin_point_im3 and $lin_point_lower_re ... $lin_point_upper_im. The first
* call also measures ref_ota, driven alike, into $lin_ref_im3.

source $lin_root/benches/lin_ota_codes.ctl
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
set lin_tran = $curplot
source $lin_root/benches/twotone.ctl
set lin_point_im3 = "$twotone_im3_dbc"
set lin_point_lower_re = "$twotone_lower_re"
set lin_point_lower_im = "$twotone_lower_im"
set lin_point_upper_re = "$twotone_upper_re"
set lin_point_upper_im = "$twotone_upper_im"
if $lin_ref_done eq 0
  set twotone_p = routp
  set twotone_n = routn
  source $lin_root/benches/twotone.ctl
  set lin_ref_im3 = "$twotone_im3_dbc"
  set lin_ref_done = 1
end
setplot $lin_home
destroy $lin_tran
