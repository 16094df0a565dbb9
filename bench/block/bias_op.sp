bias operating point without a power-up transient
Vdd vdd 0 {vdd}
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
op

* check that the solver lands on the running state, not the zero-current one
let i_a1_op_ua = 1e6*i(vm1)
let v_ng = v(xbias.ng)
let v_x = v(xbias.x)
print i_a1_op_ua v_ng v_x
.endc
.end
