* code pins test: the runner's start file drives the balance and Rc pins as the deck does
Vdd VDD 0 1.8
Vrc0 rc0 0 0
Vrc1 rc1 0 0
Vrc2 rc2 0 0
Vrc3 rc3 0 0
Vrc4 rc4 0 0
Vrc5 rc5 0 0
Vbal0 bal0 0 0
Vbal1 bal1 0 0
Vbal2 bal2 0 0
Vbal3 bal3 0 0
R0 bal0 0 1k
R1 bal1 0 1k
R2 bal2 0 1k
R3 bal3 0 1k
.control
source $ROOT/build/tests/lin_ota/pins_start.ctl
let lin_bal = $lin_bal_start
let lin_rc = $lin_rc_start
source $ROOT/benches/lin_ota_codes.ctl
op
let bal0_v = v(bal0)
let bal1_v = v(bal1)
let bal2_v = v(bal2)
let bal3_v = v(bal3)
print bal0_v bal1_v bal2_v bal3_v
.endc
.end
