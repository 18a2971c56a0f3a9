* lin_ota testbench: supply and pin currents, both CMFB loops, the code search on the two-tone transient, and noise at the best pair

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vdrive DRIVE 0 0.9

* differential drive, half of sig on each side about 0.9 V, through the source resistance
Vt1 sig t1 dc 0 sin(0 0.05 10Meg)
Vt2 t1 0 dc 0 sin(0 0.05 11Meg) ac 1
Ep INPS DRIVE sig 0 0.5
En INNS DRIVE sig 0 -0.5
Rsp INPS INP {$RSOURCE}
Rsn INNS INN {$RSOURCE}

* trim codes, set by the search
Vrc0 rc0 0 0
Vrc1 rc1 0 0
Vrc2 rc2 0 0
Vrc3 rc3 0 0
Vrc4 rc4 0 0
Vrc5 rc5 0 0
Vbal0 bal0 0 0
Vbal1 bal1 0 0
Vbal2 bal2 0 0
Vbal3 bal3 0 0

* both CMFB loops broken by Tian's probes, transparent at dc and in the transient
Vprbm cmfb_mo cmfb_mi dc 0 ac 0
Iprbm 0 cmfb_mo dc 0 ac 0
Vprba cmfb_ao cmfb_ai dc 0 ac 0
Iprba 0 cmfb_ao dc 0 ac 0

Xdut VDD VSS INP INN OUTP OUTN VCM cmfb_mo cmfb_mi cmfb_ao cmfb_ai rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3 lin_ota

Rload OUTP OUTN 2k
Cp OUTP 0 1p
Cn OUTN 0 1p

.control
* form, start codes, code counts, the reference's IM3, the rows' limits and lin_root, written
* beside the deck by the runner
source lin_ota_start.ctl

* operating point at the start codes
setplot new
set lin_setup = $curplot
let lin_bal = $lin_bal_start
let lin_rc = $lin_rc_start
source $ROOT/benches/lin_ota_codes.ctl
op

* supply and every pin current, and the DC current into VCM
let lin_codes_a = abs(i(vrc0)) + abs(i(vrc1)) + abs(i(vrc2)) + abs(i(vrc3)) + abs(i(vrc4)) + abs(i(vrc5))
let lin_codes_a = lin_codes_a + abs(i(vbal0)) + abs(i(vbal1)) + abs(i(vbal2)) + abs(i(vbal3))
let idd_ma = 1000 * (-i(vdd) + abs(i(vcm)) + abs(i(ep)) + abs(i(en)) + lin_codes_a)
print idd_ma
let ivcm_ua = -1e6 * i(vcm)
print ivcm_ua
let vocm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vocm_err_mv
let aux_vocm_err_mv = 1000 * ((v(xdut.xp) + v(xdut.xn)) / 2 - v(vcm))
print aux_vocm_err_mv

* both CMFB loops through their own probes
set loopgain_node = cmfb_mo
set loopgain_vsource = vprbm
set loopgain_isource = iprbm
source $ROOT/benches/loopgain.ctl
set lin_main_crosses = $loopgain_crosses
if $loopgain_crosses eq 1
  set lin_main_pm = "$loopgain_pm_deg"
  echo cmfb_main_unity_hz = $loopgain_unity_hz
end
echo cmfb_main_dc_db = $loopgain_dc_db

set loopgain_node = cmfb_ao
set loopgain_vsource = vprba
set loopgain_isource = iprba
source $ROOT/benches/loopgain.ctl
set lin_aux_crosses = $loopgain_crosses
if $loopgain_crosses eq 1
  set lin_aux_pm = "$loopgain_pm_deg"
  echo cmfb_aux_unity_hz = $loopgain_unity_hz
end
echo cmfb_aux_dc_db = $loopgain_dc_db
echo aux_cmfb_peak_db = $loopgain_peak_db

* phase margin of the worse loop that crosses unity
source $ROOT/benches/lin_ota_margin.ctl
setplot $lin_setup

* Search of the balance and Rc codes on the two-tone transient, every transient on KLU. The option
* is given here, because ngspice 45 ignores `option` inside a sourced script, and the search never
* resets the circuit, which would drop it.
option klu
setcs lin_point = $ROOT/benches/lin_ota_point.ctl
setcs lin_measure = $ROOT/benches/lin_ota_measure.ctl
source $ROOT/benches/lin_ota_search.ctl
echo bal_best = $lin_bal_best
echo rc_best = $lin_rc_best
echo im3_dbc = $lin_im3_best
echo ref_im3_dbc = $lin_ref_im3
let im3_improvement_db = ($lin_ref_im3) - ($lin_im3_best)
print im3_improvement_db
let im3_le_m55 = $lin_im3_best le -55
print im3_le_m55

* input-referred noise at 10 MHz at the best pair, on the default solver, because noise refuses KLU
let lin_bal = $lin_bal_best
let lin_rc = $lin_rc_best
source $ROOT/benches/lin_ota_codes.ctl
option sparse
noise v(outp, outn) vt2 lin 1 10Meg 10Meg
let vn_10meg_nv = 1e9 * inoise_spectrum
print vn_10meg_nv
.endc
.end
