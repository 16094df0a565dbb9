* A1, A2 and A3 on their real loads

* supply, bias cell and reference
Vdd vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 ib3 ibtrim1 ibtrim2 bias
Vref refsource 0 0.9
Rref refsource ref 10

* A1 with its trim cell at code 32, open loop with a DC servo through a level shift
Vin1 in1 0 DC {vcm} AC 1
XA1 vdd 0 in1 inn1 out1 ib1 trimp1 trimn1 opamp_in
XTRIM1 vdd 0 ref in1 ibtrim1 bit0 bit1 bit2 bit3 bit4 bit5 trimp1 trimn1 trim_dac

Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 {vdd}
Vshift1 out1 servo1 0
Rservo1 servo1 inn1 1G
Cservo1 inn1 servoground 1

* A2 with the twin trim cell held at code 32
Vin2 in2 0 DC {vcm} AC 1
XA2 vdd 0 in2 inn2 out2 ib2 trimp2 trimn2 opamp_in
XTRIM2 vdd 0 ref in2 ibtrim2 0 0 0 0 0 vdd trimp2 trimn2 trim_dac
Vshift2 out2 servo2 0
Rservo2 servo2 inn2 1G
Cservo2 inn2 servoground 1
Vservo servoground 0 DC 0 AC 0

* differential loads: R2 and half of Rg to the midpoint, A1's R3b and R4b to REF, A2's R3a into
* A3's virtual ground, which moves against OUT2 by R4/(R3 + R4)
Vmid mid 0 DC {vcm} AC 0
Rload1 out1 mid {load_mid} noisy=0
Rload1ref out1 ref {load_ref} noisy=0
Rload2 out2 mid {load_mid} noisy=0
Vload2 level2 0 {load_level}
Rload2neg out2 level2 {load_neg} noisy=0

* A3 closed on the difference network and 10 pF, inputs from ideal sources
Vdiff1 din1 0 DC {vcm} AC 0.5
Vdiff2 din2 0 DC {vcm} AC -0.5
Vswing3 din1 x1 0
Vswing3b x2 din2 0
XDIFF x1 x2 neg pos out ref 0 diff_network
XA3 vdd 0 pos neg out ib3 opamp_out
Cload out 0 10p

.control
set num_threads=1
save all

* quiescent point and supply current
op
let supply_ua = -vdd#branch*1e6
print supply_ua
