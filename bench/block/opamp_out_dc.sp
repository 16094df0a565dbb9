* opamp_out DC figures

* feed the supply, bias sink, reference and input-stage outputs
Vdd vdd 0 {vdd}
Ib3 ib3 0 5u
Vcm cm 0 {vcm}
Vdiff dp 0 0
E1 in1 cm dp 0 0.5
E2 in2 cm dp 0 -0.5
Vref refsource 0 0.9
Rref refsource ref 10

* close A3 on its network and load
XDIFF in1 in2 neg pos out ref 0 diff_network
Vsupply vdd vdd3 0
XA3 vdd3 0 pos neg out ib3 opamp_out
Cload out 0 10p

.control
set num_threads=1

* measure offset and current at the corner
op
let vos_a3_uv = 1e6*(v(neg)-v(pos))
let idd_a3_ua = 1e6*i(vsupply)
print vos_a3_uv idd_a3_ua

* sweep the A3 input common mode from 0.45 to 0.76 V
dc Vcm 0.3375 0.725 0.0125
let shift = 1e6*(v(neg)[31]-v(pos)[31]-v(neg)[0]+v(pos)[0])
let cmrr_a3_db = 20*log10(0.31e6/abs(shift))
let vsd_tail_min_mv = 1000*minimum(v(vdd)-v(xa3.tail))
let vsd_pair_min_mv = 1000*minimum(v(xa3.tail)-v(xa3.diode))
print cmrr_a3_db vsd_tail_min_mv vsd_pair_min_mv

* swing OUT from 0.38 to 1.42 V and compare with the mid-scale slope
dc Vdiff -0.13 0.13 0.005
let slope = (v(out)[27]-v(out)[25])/(v(dp)[27]-v(dp)[25])
let ideal = v(out)[26]+slope*v(dp)
let swing_error = 1000*(v(out)-ideal)
let out_low_v = v(out)[0]
let out_high_v = v(out)[52]
let swing_error_low_mv = abs(swing_error[0])
let swing_error_high_mv = abs(swing_error[52])
print out_low_v out_high_v swing_error_low_mv swing_error_high_mv
.endc
.end
