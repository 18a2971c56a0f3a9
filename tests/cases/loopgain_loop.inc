* two-pole loop of known gain with loading on both sides of the probe, for the loop-gain tests
Vprb a b dc 0 ac 0
Iprb 0 a dc 0 ac 0
Rin b 0 {rin}
Cin b 0 0.5p
E1 c1 0 b 0 {-gain}
R1 c1 c 1k
C1 c 0 {c1}
G2 0 a c 0 1m
Ro a 0 10k
Co a 0 1p
