* code search test: newton
.include $ROOT/tests/cases/lin_search.inc
.control
set lin_test_root = $ROOT
set lin_full = 1
set lin_fixed = 0
set lin_sweep = 0
set lin_bal_start = 8
set lin_rc_start = 32
set stub_shape = 3
set stub_bal = 5
set stub_rc = 40
source $ROOT/tests/cases/lin_search_base.ctl
.endc
.end
