* code search test: outside
.include $ROOT/tests/cases/lin_search.inc
.control
setcs lin_test_root = $ROOT
set lin_mode = 1
set lin_sweep = 0
set lin_bal_start = 16
set lin_rc_start = 32
set lin_ref_im3 = -50
set lin_im3_most = -100
set lin_gain_least = 10
set stub_shape = 1
set stub_bal = 7
set stub_rc = 32
source $ROOT/tests/cases/lin_search_base.ctl
.endc
.end
