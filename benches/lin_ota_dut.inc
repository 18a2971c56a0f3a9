* lin_ota driven as in benches/lin_ota.sp, its codes as sources
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 0.9
Vdrive DRIVE 0 0.9
Vt1 sig t1 dc 0 sin(0 0.05 10Meg)
Vt2 t1 0 dc 0 sin(0 0.05 11Meg) ac 1
Ep INP DRIVE sig 0 0.5
En INN DRIVE sig 0 -0.5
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
Xdut VDD VSS INP INN OUTP OUTN VCM cmo cmo cao cao rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3 lin_ota
Rload OUTP OUTN 2k
Cp OUTP 0 1p
Cn OUTN 0 1p
