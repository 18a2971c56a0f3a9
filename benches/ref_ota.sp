* ref_ota testbench: supply current, CMFB loop gain, two-tone IM3 and noise

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9

* differential drive, half of sig on each side about VCM
Vt1 sig t1 dc 0 sin(0 0.05 10Meg)
Vt2 t1 0 dc 0 sin(0 0.05 11Meg) ac 1
Ep INP VCM sig 0 0.5
En INN VCM sig 0 -0.5

* CMFB loop broken by Tian's probe, transparent at dc and in the transient
Vprb cmfb_o cmfb_i dc 0 ac 0
Iprb 0 cmfb_o dc 0 ac 0

Xdut VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i ref_ota

Rload OUTP OUTN 2k
Cp OUTP 0 1p
Cn OUTN 0 1p

.control
set num_threads=1

* supply current, every source but ground
op
let idd_ma = 1000 * (-i(vdd) + abs(i(vcm)))
print idd_ma
print v(outp) v(outn) v(cmfb_o)

* CMFB loop gain, voltage then current injection
alter vprb acmag=1
ac dec 40 10k 10G
set voltage_run = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10k 10G
alter iprb acmag=0
let vx1 = {$voltage_run}.v(cmfb_o)
let ix1 = {$voltage_run}.i(vprb)
let vx2 = v(cmfb_o)
let ix2 = i(vprb)
let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac loop_dc_db find loop_db at=10k
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_unity
print pm_deg

* two-tone
tran 976.5625p 1.4990234375u 0.5u
linearize v(outp) v(outn)
set specwindow=none
let vod = v(outp) - v(outn)
fft vod
let mag = mag(vod)
let im3_dbc = db(max(mag[9], mag[12]) / min(mag[10], mag[11]))
print im3_dbc

* input-referred noise at 10 MHz
noise v(outp, outn) vt2 lin 1 10Meg 10Meg
let vn_10meg_nv = 1e9 * inoise_spectrum
print vn_10meg_nv
.endc
.end
