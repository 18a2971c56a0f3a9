* code search test: falling
.include $ROOT/tests/cases/lin_search.inc
.control
set lin_test_root = $ROOT
set lin_full = 0
set lin_fixed = 0
set lin_sweep = 0
set lin_bal_start = 7
set lin_rc_start = 32
set stub_shape = 2
set stub_bal = 0
set stub_rc = 32
source $ROOT/tests/cases/lin_search_base.ctl
.endc
.end
