* lin_ota runner: a simulator option unset after it was given
Vrc0 rc0 0 1.8
Rrc0 rc0 0 1k
.control
option klu
op
unset klu
op
let rc0_ma = -1000 * i(vrc0)
print rc0_ma
.endc
.end
