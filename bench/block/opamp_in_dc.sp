* opamp_in DC figures

* feed the supply, bias sinks and inputs
Vdd vdd 0 {vdd}
Ib1 ib1 0 5u
Ib2 ib2 0 5u
Ib3 ib3 0 5u
Vcm cm 0 {vcm}
Vdiff dp 0 0
Ep inp cm dp 0 0.5
En inn cm dp 0 -0.5
Vref refsource 0 0.9
Rref refsource ref 10

* close the input stage on A3 and the output load
Vsupply1 vdd vdd1 0
XA1 vdd1 0 inp fb1 out1 ib1 tp1 tn1 opamp_in
XA2 vdd 0 inn fb2 out2 ib2 tp2 tn2 opamp_in
XGAIN out1 fb1 fb2 out2 0 gain_network
XDIFF out1 out2 neg pos out ref 0 diff_network
XA3 vdd 0 pos neg out ib3 opamp_out
Cload out 0 10p

.control
set num_threads=1
save all @m.xa1.xmtc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xa1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* measure offset, current and headroom at the corner
op
let vos_a1_uv = 1e6*(v(fb1)-v(inp))
let vos_a2_uv = 1e6*(v(fb2)-v(inn))
let idd_a1_ua = 1e6*i(vsupply1)
let vsd_tail_mv = 1000*(v(vdd)-v(xa1.tail))
let vsd_m1_mv = 1000*(v(xa1.tail)-v(tp1))
let vsd_m2_mv = 1000*(v(xa1.tail)-v(tn1))
let sat_m1_mv = vsd_m1_mv-1000*abs(@m.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m2_mv = vsd_m2_mv-1000*abs(@m.xa1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vos_a1_uv vos_a2_uv idd_a1_ua vsd_tail_mv vsd_m1_mv vsd_m2_mv sat_m1_mv sat_m2_mv

* measure the input-stage gain error at full scale against its own network
dc Vdiff -5m 5m 5m
let gain_error_pct = 100*((v(fb1)[2]-v(fb2)[2]-v(fb1)[0]+v(fb2)[0])/(v(inp)[2]-v(inn)[2]-v(inp)[0]+v(inn)[0])-1)
print gain_error_pct

* sweep the common mode over the input range
dc Vcm 0.4 0.65 0.05
let shift_a1 = 1e6*(v(fb1)[5]-v(inp)[5]-v(fb1)[0]+v(inp)[0])
let shift_a2 = 1e6*(v(fb2)[5]-v(inn)[5]-v(fb2)[0]+v(inn)[0])
let cmrr_a1_db = 20*log10(0.25e6/abs(shift_a1))
let cmrr_a2_db = 20*log10(0.25e6/abs(shift_a2))
let cmrr_pair_db = 20*log10(0.25e6/abs(shift_a1-shift_a2))
let tail = @m.xa1.xmtc.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_change_pct = 100*abs(tail[5]-tail[0])/abs(tail[0])
let vsd_tail_min_mv = 1000*minimum(v(vdd)-v(xa1.tail))
let vsd_pair_min_mv = 1000*minimum(v(xa1.tail)-v(tn1))
print cmrr_a1_db cmrr_a2_db cmrr_pair_db tail_change_pct vsd_tail_min_mv vsd_pair_min_mv
.endc
.end
