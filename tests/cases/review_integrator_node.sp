* lin_ota ideal-cubic network read from a 20 MHz integrator node (second review, case 2)

* Node modes
* 0: an ideal differential negative conductance cancels the lin_ota input conductance
* 1: the lin_ota input loads the node
* 2: a unity buffer with 125 Ohm output drives the lin_ota input
.param mode=0
.param gm=2m a3k=-107.97 a3={a3k*gm}
.param r1=1.5k r2=1.5k rload=1.5k rk2top=1k rk2bottom=0.5k
.param k1={(r2+rload)/(r1+r2+rload)} k2={rk2bottom/(rk2top+rk2bottom)}
.param u={(1-k1)*gm*rload}
.param gin={1/(rk2top+rk2bottom) + (1-k1+u*k2)/r1}
.param twopi=6.283185307179586
.param geff={gm*(k1-u*k2)} cnode={geff/(twopi*20meg)}
.param rbuffer=125

* Drive currents set for 25 mV per tone and side at the lin_ota pins. The transient starts
* from uic with the capacitors empty, because the operating point would put the full cosine
* current into the 10 Meg bleed resistors.
.param gnode={mode == 1 ? gin : 0}
.param scale={mode == 2 ? 1+rbuffer*gin : 1}
.param i10={25m*scale*sqrt(twopi*10meg*cnode*twopi*10meg*cnode + gnode*gnode)}
.param i11={25m*scale*sqrt(twopi*11meg*cnode*twopi*11meg*cnode + gnode*gnode)}

vcm vcm 0 0.9
ip10 vcm np dc 0 sin(0 {i10} 10meg 0 0 90)
ip11 vcm np dc 0 sin(0 {i11} 11meg 0 0 90)
in10 vcm nn dc 0 sin(0 {-i10} 10meg 0 0 90)
in11 vcm nn dc 0 sin(0 {-i11} 11meg 0 0 90)
cnp np vcm {cnode}
cnn nn vcm {cnode}
rbleedp np vcm 10meg
rbleedn nn vcm 10meg
rneg np nn {mode == 0 ? -2/gin : 1e12}

* Direct connection, or the buffer
rlinkp np inp {mode == 2 ? 1e12 : 1m}
rlinkn nn inn {mode == 2 ? 1e12 : 1m}
ebp bp vcm np vcm 1
ebn bn vcm nn vcm 1
rbufp bp inp {mode == 2 ? rbuffer : 1e12}
rbufn bn inn {mode == 2 ? rbuffer : 1e12}

* Summing network and aux divider
r1p inp gmp {r1}
r1n inn gmn {r1}
r2p gmp aon {r2}
r2n gmn aop {r2}
rlp aop vcm {rload}
rln aon vcm {rload}
rk2tp inp gap {rk2top}
rk2bp gap vcm {rk2bottom}
rk2tn inn gan {rk2top}
rk2bn gan vcm {rk2bottom}

* Cubic transconductors on the half-circuit voltage
baux aon aop i = {gm}*(v(gap)-v(gan))/2 + {a3}*(v(gap)-v(gan))/2*(v(gap)-v(gan))/2*(v(gap)-v(gan))/2
bmain omn omp i = {gm}*(v(gmp)-v(gmn))/2 + {a3}*(v(gmp)-v(gmn))/2*(v(gmp)-v(gmn))/2*(v(gmp)-v(gmn))/2
vomp omp vcm 0
vomn omn vcm 0

.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
set specwindow=none

foreach setting 0 1 2
  alterparam mode = $setting
  reset
  tran 0.9765625n 1.4990234375u 0.5u 0.9765625n uic
  linearize vomp#branch np nn inp inn
  let node = np - nn
  let pins = inp - inn
  fft vomp#branch node pins
  let out = mag(vomp#branch)
  let nodemag = mag(node)
  let pinmag = mag(pins)
  let im3 = db(max(out[9], out[12]) / min(out[10], out[11]))
  let im3node = db(max(nodemag[9], nodemag[12]) / min(nodemag[10], nodemag[11]))
  let pin_mv = 1000 * pinmag[10] / 2
  echo mode $setting node_im3_dbc = $&im3node im3_dbc = $&im3 pin_mv = $&pin_mv
  destroy all
end
quit
.endc

.end
