* lin_ota ideal-cubic network driven through a source impedance (second review, case 2)

.param zs=0 detune=0 tone=25m
.param gm=2m a3k=-107.97 a3={a3k*gm}
.param r1=1.5k r2=1.5k rload=1.5k rk2top=1k rk2bottom=0.5k

* Source amplitude raised by the input loading so the pins always see the tone amplitude
.param k1={(r2+rload)/(r1+r2+rload)} k2={rk2bottom/(rk2top+rk2bottom)}
.param u={(1-k1)*gm*(1+detune)*rload}
.param gin={1/(rk2top+rk2bottom) + (1-k1+u*k2)/r1}
.param amp={tone*(1+max(zs, 1m)*gin)}

vcm vcm 0 0.9
vp10 sp1 vcm dc 0 sin(0 {amp} 10meg)
vp11 sp sp1 dc 0 sin(0 {amp} 11meg)
vn10 sn1 vcm dc 0 sin(0 {-amp} 10meg)
vn11 sn sn1 dc 0 sin(0 {-amp} 11meg)
rsp sp inp {max(zs, 1m)}
rsn sn inn {max(zs, 1m)}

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
baux aon aop i = {gm*(1+detune)}*(v(gap)-v(gan))/2 + {a3}*(v(gap)-v(gan))/2*(v(gap)-v(gan))/2*(v(gap)-v(gan))/2
bmain omn omp i = {gm}*(v(gmp)-v(gmn))/2 + {a3}*(v(gmp)-v(gmn))/2*(v(gmp)-v(gmn))/2*(v(gmp)-v(gmn))/2
vomp omp vcm 0
vomn omn vcm 0

* Reference OTA behind its 1/3 divider, on an ideal copy of the source
vrp10 rp1 vcm dc 0 sin(0 25m 10meg)
vrp11 rp rp1 dc 0 sin(0 25m 11meg)
vrn10 rn1 vcm dc 0 sin(0 -25m 10meg)
vrn11 rn rn1 dc 0 sin(0 -25m 11meg)
rrtp rp grp 2k
rrbp grp vcm 1k
rrtn rn grn 2k
rrbn grn vcm 1k
bref orn orp i = {gm}*(v(grp)-v(grn))/2 + {a3}*(v(grp)-v(grn))/2*(v(grp)-v(grn))/2*(v(grp)-v(grn))/2
vorp orp vcm 0
vorn orn vcm 0

.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
set specwindow=none

* Balanced network first. The detuned aux gm puts the ideal-source IM3 at -58 dBc with each
* sign of third-order residual, and at -65 dBc with the sign that adds to the back-flow term.
foreach offset 0 -0.041 0.103 0.063
  foreach impedance 0 25 50 75 100 125 150 200 300 500 1000 2000
    alterparam zs = $impedance
    alterparam detune = $offset
    reset
    tran 0.9765625n 1.4990234375u 0.5u 0.9765625n
    linearize vomp#branch vorp#branch vp11#branch inp inn
    let vpin = inp - inn
    fft vomp#branch vorp#branch vp11#branch vpin
    let out = mag(vomp#branch)
    let ref = mag(vorp#branch)
    let pin = mag(vp11#branch)
    let fund = min(out[10], out[11])
    let im3 = db(max(out[9], out[12]) / fund)
    let im3ref = db(max(ref[9], ref[12]) / min(ref[10], ref[11]))
    let back = db(max(pin[9], pin[12]) / fund)
    let pin_mv = 1000 * mag(vpin)[10] / 2
    let geff = 1000 * out[10] / (mag(vpin)[10] / 2)
    echo detune $offset zs $impedance im3_dbc = $&im3 back_dbc = $&back ref_dbc = $&im3ref geff_ms = $&geff pin_mv = $&pin_mv
    destroy all
  end
end

* The balanced residual is fifth order if it falls by 24 dB with the tones halved
alterparam zs = 0
alterparam detune = 0
alterparam tone = 12.5m
reset
tran 0.9765625n 1.4990234375u 0.5u 0.9765625n
linearize vomp#branch
fft vomp#branch
let out = mag(vomp#branch)
let im3 = db(max(out[9], out[12]) / min(out[10], out[11]))
echo halved tones detune 0 zs 0 im3_dbc = $&im3
quit
.endc

.end
