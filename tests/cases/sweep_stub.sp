* sweep: two cubics standing in for lin_ota and ref_ota, measured by benches/sweep.ctl at 20 and 21 MHz
.param a1=1e-3 a3=1.6e-3 a3_ref=1.6e-2 amp=0.05 f1=20e6 f2=21e6 rload=1000
.include $ROOT/tests/cases/twotone_cubic.inc
Bref routn routp I = a1*v(inp,inn) + a3_ref*v(inp,inn)*v(inp,inn)*v(inp,inn)
Rloadrp routp 0 {rload}
Rloadrn routn 0 {rload}

* supply and code pins, which benches/lin_ota_codes.ctl sets
Vdd vdd 0 1.8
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

.control
setcs sweep_root = $ROOT
set lin_bal_bits = 4
set lin_rc_bits = 6
let lin_bal = 7
let lin_rc = 13
set sweep_low_bin = 20
set sweep_high_bin = 21
set sweep_floor_bins = ( 15 16 25 26 )
option klu
source $ROOT/benches/sweep.ctl
.endc
.end
