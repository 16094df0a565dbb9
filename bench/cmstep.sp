* sicflicker cmstep: common-mode step of the whole circuit, a check on the loop bench's
* common-mode break. A1 and A2 follow the input common mode at unity gain through R2 || Cf
* against the capacitance at FB, so their output common mode first overshoots by about
* C_FB/Cf and then settles with R2 Cf, without ringing. A loop short of margin would also
* swing back below the final value: the ratio of that undershoot to the overshoot is the
* decrement of the ringing, which is exp(-pi zeta/sqrt(1-zeta^2)) for a second-order loop.
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
save v(xdut.out1) v(xdut.out2) v(inp) v(inn) v(exc)

* the bridge excitation steps by 20 mV (input common mode by 10 mV) at 60 us, 1 ns edge
op
let low = v(exc)
let top = low + 0.02
alter @vexc[pwl] = [ 0 0 10u $&low 60u $&low 60.001u $&top ]
tran 2n 80u 0 5n

* output common mode against the step
let cm = (v(xdut.out1)+v(xdut.out2))/2
meas tran cm_before avg cm from=55u to=60u
meas tran cm_after avg cm from=78u to=80u
meas tran cm_peak max cm from=60u to=78u
let step_mv = 1e3*(cm_after-cm_before)
let overshoot_pct = 100*(cm_peak-cm_after)/(cm_after-cm_before)

* swing back below the settled value after the peak, if any, looked for from the moment the
* rise passes halfway between the settled value and the peak
let halfway = (cm_peak+cm_after)/2
meas tran cm_rise_time when cm=halfway rise=1 td=60u
meas tran cm_low min cm from=$&cm_rise_time to=78u
let undershoot_pct = 100*(cm_after-cm_low)/(cm_after-cm_before)
let ringing_ratio = undershoot_pct/overshoot_pct
print step_mv overshoot_pct undershoot_pct ringing_ratio
.endc
