* loop gain: loop under unity at 10 kHz that a resonance near 1 MHz lifts over unity
.param gain=0.106
Vprb a b dc 0 ac 0
Iprb 0 a dc 0 ac 0
Rin b 0 20k
Cin b 0 0.5p
E1 e 0 b 0 {-gain}

* series R L C section, 1 MHz and Q about 2, in place of the R1 C1 pole of loopgain_loop.inc
R1 e f 800
L1 f c 253u
C1 c 0 100p

G2 0 a c 0 1m
Ro a 0 10k
Co a 0 1p
.control
set loopgain_node = a
source $ROOT/benches/loopgain.ctl
echo dc_db = $loopgain_dc_db
echo peak_db = $loopgain_peak_db
echo crosses = $loopgain_crosses
.endc
.end
