* tiny, extracted by Magic
.subckt tiny VDD VSS IN OUT
X0 OUT IN VSS__a_10_20n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT IN VDD__a_10_90n2 VDD__w_0_80# sky130_fd_pr__pfet_01v8 w=2 l=0.15
Rw0 VSS__a_10_20n1 VSS 0.52
Rw1 VDD__a_10_90n2 VDD 1.5
Rw2 vdd__w_0_80# VDD__a_10_90n2 2e-3
Rw3 OUT__a_40_50n1 OUT 3.25
Rw4 VSSX__a_5_5n1
+ VSSX 1k
Rtie0 IN IN2 1m
Cw0 VSS OUT 1e-15
.ends tiny
