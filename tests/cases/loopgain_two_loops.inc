* two loops like loopgain_loop.inc in one deck, their gains main_gain and aux_gain set by the deck
.subckt loopgain_two_pole a b gain=1
Rin b 0 20k
Cin b 0 0.5p
E1 e 0 b 0 {-gain}
R1 e c 1k
C1 c 0 0.1p
G2 0 a c 0 1m
Ro a 0 10k
Co a 0 1p
.ends

Vprbm am bm dc 0 ac 0
Iprbm 0 am dc 0 ac 0
Xmain am bm loopgain_two_pole gain={main_gain}

Vprba aa ba dc 0 ac 0
Iprba 0 aa dc 0 ac 0
Xaux aa ba loopgain_two_pole gain={aux_gain}
