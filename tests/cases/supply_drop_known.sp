* supply drop: resistor pieces of known drop, 1 mA through each supply
Vdd vdd 0 1.8
Vss vss 0 0
Xdut vdd vss pieces

.subckt pieces vdd vss
R1 vdd vdd__a 2
R2 vdd__a vdd__b 1
I1 vdd__b vss__b 1m
R3 vss__b vss__a 1.1
R4 vss__a vss 4
.ends

.control
op
set filetype=ascii
write supply_op.raw
.endc
.end
