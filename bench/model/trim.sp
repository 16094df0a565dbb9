* A1's input error against the trim code

* supply, bias cell and reference
Vdd vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 ib3 ibtrim1 ibtrim2 bias
Vspare2 vdd ib2 0
Vspare3 vdd ib3 0
Vspare4 vdd ibtrim2 0
Vref refsource 0 0.9
Rref refsource ref 10

* A1 with its trim cell, open loop with a DC servo, on its differential load
Vin1 in1 0 {vcm}
XA1 vdd 0 in1 inn1 out1 ib1 trimp1 trimn1 opamp_in
XTRIM1 vdd 0 ref in1 ibtrim1 bit0 bit1 bit2 bit3 bit4 bit5 trimp1 trimn1 trim_dac
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Rservo1 out1 inn1 1G
Cservo1 inn1 0 1
Vmid mid 0 {vcm}
Rload1 out1 mid {load_mid} noisy=0
Rload1ref out1 ref {load_ref} noisy=0

.control
set num_threads=1
