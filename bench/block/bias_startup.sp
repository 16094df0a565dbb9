bias start-up after a 10 us supply ramp
Vdd vdd 0 DC {vdd} pwl(0 0 10u {vdd})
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

* running levels from the operating point
op
let running_vr = v(xbias.vr)
let running_ia1 = i(vm1)
set vr_level = "$&running_vr"
set ia1_level = "$&running_ia1"

tran 10n 100u

* last 1 % crossing against the running levels
let target_vr = $vr_level
let target_ia1 = $ia1_level
let err_core = abs(v(xbias.vr)/target_vr - 1)
let err_out = abs(i(vm1)/target_ia1 - 1)
let out_core = err_core gt 0.01
let out_a1 = err_out gt 0.01
let dt_core = vecmax(time*out_core) - 10u
let dt_out = vecmax(time*out_a1) - 10u

* count from the end of the ramp; a crossing within the ramp counts as zero
let settle_us = 1e6*(dt_core+abs(dt_core))/2
let settle_out_us = 1e6*(dt_out+abs(dt_out))/2

* a core that never starts, or an operating point in the zero state, reads the whole run
if target_vr lt 20m
  let settle_us = 100
end
let i_a1_ua = 1e6*target_ia1
let running_mv = 1e3*target_vr
print running_mv settle_us settle_out_us i_a1_ua
.endc
.end
