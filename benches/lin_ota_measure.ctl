*ng_script
* The two-tone transient at the codes lin_bal and lin_rc of the search's plot. Leaves the IM3 and
* both product phasors in $lin_point_im3 and $lin_point_lower_re ... $lin_point_upper_im.

source $lin_root/benches/lin_ota_codes.ctl
source $lin_root/benches/lin_ota_tran.ctl
set lin_tran = $curplot
source $lin_root/benches/twotone.ctl
set lin_point_im3 = "$twotone_im3_dbc"
set lin_point_lower_re = "$twotone_lower_re"
set lin_point_lower_im = "$twotone_lower_im"
set lin_point_upper_re = "$twotone_upper_re"
set lin_point_upper_im = "$twotone_upper_im"
setplot $lin_home
destroy $lin_tran
