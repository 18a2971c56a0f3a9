* lin_ota runner: a code step that alters a source of the deck
Vrc0 rc0 0 0
Rrc0 rc0 0 1k
.control
op
alter vrc0 dc = 1.8
op
let rc0_ma = -1000 * i(vrc0)
print rc0_ma
.endc
.end
