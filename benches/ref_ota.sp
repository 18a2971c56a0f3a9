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

* supply current, every source but ground
op
let idd_ma = 1000 * (-i(vdd) + abs(i(vcm)))
print idd_ma
let vocm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vocm_err_mv

* operating point for the supply-drop check run after the deck
set filetype=ascii
write supply_op.raw

* CMFB loop gain through the probe, which must cross unity to give pm_deg
set loopgain_node = cmfb_o
source $ROOT/benches/loopgain.ctl
if $loopgain_crosses eq 0
  echo loopgain error: the CMFB loop gain peaks at $loopgain_peak_db dB and has no unity crossing for pm_deg
  quit 1
end
echo pm_deg = $loopgain_pm_deg
echo cmfb_unity_hz = $loopgain_unity_hz
echo cmfb_dc_db = $loopgain_dc_db

* two-tone, 1024 samples over 1 us after 0.5 us
tran 0.9765625n 1.4990234375u 0.5u 0.244140625n
source $ROOT/benches/twotone.ctl
echo im3_dbc = $twotone_im3_dbc
echo im3_floor_dbc = $twotone_floor_dbc

* input-referred noise at 10 MHz
noise v(outp, outn) vt2 lin 1 10Meg 10Meg
let vn_10meg_nv = 1e9 * inoise_spectrum
print vn_10meg_nv
.endc
.end
