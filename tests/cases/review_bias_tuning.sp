* lin_ota ideal-cubic network under bias tuning at the high-resistor crossing (second review, case 1)

* The constant-gm bias sets gm to gm0/rscale, and tuning multiplies it by tune at fixed resistors.
* a3 follows gm so the reference stays near -45 dBc at every setting.
.param rscale=1 tune=1
.param gm0=2m gm={tune*gm0/rscale} a3k=-107.97 a3={a3k*gm}
.param r1={1.5k*rscale} r2={1.5k*rscale} rload={1.5k*rscale}
.param rk2top={1k*rscale} rk2bottom={0.5k*rscale}

* Ideal two-tone source, 25 mV peak per tone and side
vcm vcm 0 0.9
vp10 inp1 vcm dc 0 ac 0.5 sin(0 25m 10meg)
vp11 inp inp1 dc 0 sin(0 25m 11meg)
vn10 inn1 vcm dc 0 ac 0.5 180 sin(0 -25m 10meg)
vn11 inn inn1 dc 0 sin(0 -25m 11meg)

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

* Reference OTA behind its 1/3 divider
rrtp inp grp {2k*rscale}
rrbp grp vcm {1k*rscale}
rrtn inn grn {2k*rscale}
rrbn grn vcm {1k*rscale}
bref orn orp i = {gm}*(v(grp)-v(grn))/2 + {a3}*(v(grp)-v(grn))/2*(v(grp)-v(grn))/2*(v(grp)-v(grn))/2
vorp orp vcm 0
vorn orn vcm 0

.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
set specwindow=none

* Small-signal Geff sets the cutoff, and the first run (nominal resistors, no tuning) is 20 MHz
set geffnominal = 0
foreach resistors 1 1.14
  foreach gain 1 1.07 1.14
    alterparam rscale = $resistors
    alterparam tune = $gain
    reset
    ac lin 1 10meg 10meg
    let geff = 1000 * mag(vomp#branch) / 0.5
    if $geffnominal = 0
      set geffnominal = $&geff
    end
    let fc = 20 * geff / $geffnominal
    set geffnow = $&geff
    set fcnow = $&fc

    tran 0.9765625n 1.4990234375u 0.5u 0.9765625n
    linearize vomp#branch vorp#branch
    fft vomp#branch vorp#branch
    let out = mag(vomp#branch)
    let ref = mag(vorp#branch)
    let third = max(out[9], out[12]) / max(ref[9], ref[12])
    let im3 = db(max(out[9], out[12]) / min(out[10], out[11]))
    let im3ref = db(max(ref[9], ref[12]) / min(ref[10], ref[11]))
    echo rscale $resistors tune $gain geff_ms = $geffnow fc_mhz = $fcnow third_over_ref = $&third im3_dbc = $&im3 ref_dbc = $&im3ref
    destroy all
  end
end
quit
.endc

.end
