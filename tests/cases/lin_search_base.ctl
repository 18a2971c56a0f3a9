*ng_script
* common settings of the search tests, after the deck's own
op
setcs lin_root = $lin_test_root
set lin_bal_bits = 4
set lin_rc_bits = 6
set lin_bal_codes = 16
set lin_rc_codes = 64
setcs lin_point = $lin_test_root/benches/lin_ota_point.ctl
setcs lin_measure = $lin_test_root/tests/cases/lin_search_stub.ctl
source $lin_test_root/benches/lin_ota_search.ctl
echo bal_best = $lin_bal_best
echo rc_best = $lin_rc_best
echo im3_dbc = $lin_im3_best
