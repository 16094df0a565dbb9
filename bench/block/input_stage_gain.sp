* input_stage differential gain

* feed the supply, bias sinks and inputs
Vdd vdd 0 {vdd}
Ib1 ib1 0 5u
Ib2 ib2 0 5u
Vcm cm 0 {vcm}
Vdiff dp 0 0
Ep inp cm dp 0 0.5
En inn cm dp 0 -0.5

* load each output like the difference network's R3 into A3
XIN vdd 0 inp inn out1 out2 ib1 ib2 tp1 tn1 tp2 tn2 input_stage
Rload1 out1 loadmid 66k
Rload2 out2 loadmid 66k
Vload loadmid 0 {vcm}
Cload1 out1 0 1p
Cload2 out2 0 1p

.control
set num_threads=1
save v(out1) v(out2) v(inp) v(inn)

* differential gain over full scale
dc Vdiff -5m 5m 5m
let gain_vv = (v(out1)[2]-v(out2)[2]-v(out1)[0]+v(out2)[0])/(v(inp)[2]-v(inn)[2]-v(inp)[0]+v(inn)[0])
let out_cm_v = (v(out1)[1]+v(out2)[1])/2
print gain_vv out_cm_v
.endc
.end
