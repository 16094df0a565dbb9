* input-stage and A3-stage noise

* supply, bias cells and reference
Vdd vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 ib3 ibtrim1 ibtrim2 bias
XBIAS3 vdd 0 spare1 spare2 ib3b spare3 spare4 bias
Vspare1 vdd spare1 0
Vspare2 vdd spare2 0
Vspare3 vdd spare3 0
Vspare4 vdd spare4 0
Vspare0 vdd ib3 0
Vref refsource 0 0.9
Rref refsource ref 10

* input stage closed on its network, trim cells at code 32, the difference network's differential
* load as noiseless resistors, inputs from ideal sources
Vin inp 0 DC {vcm} AC 1
Vinn inn 0 DC {vcm} AC 0
XA1 vdd 0 inp fb1 out1 ib1 trimp1 trimn1 opamp_in
XA2 vdd 0 inn fb2 out2 ib2 trimp2 trimn2 opamp_in
XGAIN out1 fb1 fb2 out2 0 gain_network
XTRIM1 vdd 0 ref inp ibtrim1 0 0 0 0 0 vdd trimp1 trimn1 trim_dac
XTRIM2 vdd 0 ref inn ibtrim2 0 0 0 0 0 vdd trimp2 trimn2 trim_dac
Rload1ref out1 ref {load_ref} noisy=0
Vload2 level2 0 {load_level}
Rload2neg out2 level2 {load_neg} noisy=0

* A3 on the difference network and 10 pF, inputs from ideal sources
Vdiff1 din1 0 DC {vcm} AC 1
Vdiff2 din2 0 DC {vcm}
XDIFF din1 din2 neg pos out ref 0 diff_network
XA3 vdd 0 pos neg out ib3b opamp_out
Cload out 0 10p

.control
set num_threads=1
set sqrnoise
