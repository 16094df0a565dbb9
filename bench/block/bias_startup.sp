bias start-up after a 10 us supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 ib_a1 ib_a2 ib_a3 ib_trim ib_trim2 bias
* the second trim DAC (on A2, held at code 32) draws like the first
XMl5 ib_trim2 ib_trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* load the outputs with pfet diodes like the amplifiers' own
Vm1 d1 ib_a1 0
XMl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMl2 ib_a2 ib_a2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMl3 ib_a3 ib_a3 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMl4 ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save v(xbias.vr) i(vm1)
tran 10n 100u

* take the final values, then the last 1 % crossing
meas tran v_vr_end find v(xbias.vr) at=100u
meas tran i_a1_end find i(vm1) at=100u
let err_core = abs(v(xbias.vr)/v_vr_end - 1)
let err_out = abs(i(vm1)/i_a1_end - 1)
meas tran t_core when err_core=0.01 cross=last
meas tran t_out when err_out=0.01 cross=last

* count from the end of the ramp; a crossing within the ramp counts as zero
let dt_core = t_core - 10u
let dt_out = t_out - 10u
let settle_us = abs(1e6*dt_core*(dt_core gt 0))
let settle_out_us = abs(1e6*dt_out*(dt_out gt 0))
let i_a1_ua = 1e6*i_a1_end
print settle_us settle_out_us i_a1_ua
.endc
.end
