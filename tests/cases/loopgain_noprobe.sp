* loop gain: deck without the probe's current source
.param gain=10 rin=20k c1=0.1p
Vprb a b dc 0 ac 0
Rin b 0 {rin}
E1 c 0 b 0 {-gain}
G2 0 a c 0 1m
Ro a 0 10k
Co a 0 1p
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
echo pm_deg = $loopgain_pm_deg
.endc
.end
