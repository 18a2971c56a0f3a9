* twotone: outputs named out_p and out_n
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=10e6 f2=11e6 rload=1000
Vtone1p inp tonep sin(0 {amp/2} {f1})
Vtone2p tonep 0 sin(0 {amp/2} {f2})
Vtone1n inn tonen sin(0 {-amp/2} {f1})
Vtone2n tonen 0 sin(0 {-amp/2} {f2})
Bcubic out_n out_p I = a1*v(inp,inn) + a3*v(inp,inn)*v(inp,inn)*v(inp,inn)
Rloadp out_p 0 {rload}
Rloadn out_n 0 {rload}

.control
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
source $ROOT/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
.endc
.end
