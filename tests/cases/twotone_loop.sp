* twotone: two calls in one deck, as a code search makes them
.param a1=1e-3 a3=1.6e-3 amp=0.05 f1=10e6 f2=11e6 rload=1000
.include $ROOT/tests/cases/twotone_cubic.inc

.control
foreach code 1 2
  if $code eq 2
    alterparam a3=3.2e-3
    reset
  end
  tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
  source $ROOT/benches/twotone.ctl
  echo im3_code_$code = $twotone_im3_dbc
  let caller_points = length(v(outp))
  echo caller_points_$code = $&caller_points
end
.endc
.end
