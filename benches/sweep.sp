* Swing sweep point: lin_ota and ref_ota in one two-tone transient, driven and loaded as in benches/lin_ota.sp

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vdrive DRIVE 0 0.9

* differential drive, half of sig on each side about 0.9 V, each tone tone_peak across the inputs
Vt1 sig t1 dc 0 sin(0 {tone_peak} {tone_low})
Vt2 t1 0 dc 0 sin(0 {tone_peak} {tone_high})
Ep INP DRIVE sig 0 0.5
En INN DRIVE sig 0 -0.5

* trim codes, set from lin_bal and lin_rc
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

Xdut VDD VSS INP INN OUTP OUTN VCM cmfb_m cmfb_m cmfb_a cmfb_a rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3 lin_ota

Rload OUTP OUTN 2k
Cp OUTP 0 1p
Cn OUTN 0 1p

* ref_ota on supplies of its own
Vddr VDDR 0 {vdd}
Vcmr VCMR 0 0.9
Epr RINP DRIVE sig 0 0.5
Enr RINN DRIVE sig 0 -0.5
Xref VDDR VSS RINP RINN ROUTP ROUTN VCMR rcmfb rcmfb ref_ota
Rloadr ROUTP ROUTN 2k
Cpr ROUTP 0 1p
Cnr ROUTN 0 1p

.control
* codes and bins of the point, written in by benches/sweep.tcl
$POINT

* KLU is given here, because ngspice 45 ignores `option` inside a sourced script.
option klu
source $ROOT/benches/sweep.ctl
.endc
.end
