bias sink current after power-up
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 ib_a1 ib_a2 ib_a3 ib_trim ib_trim2 bias

* load every output with a pfet diode like the amplifiers' own
Vm1 d1 ib_a1 0
XMl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMl2 ib_a2 ib_a2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Vm3 d3 ib_a3 0
XMl3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Vm4 d4 ib_trim 0
XMl4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMl5 ib_trim2 ib_trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save i(vm1) i(vm3) i(vm4)
tran 20n 40u

* read the sinks 30 us after the supply is up
meas tran i_a1 find i(vm1) at=40u
meas tran i_a3 find i(vm3) at=40u
meas tran i_trim find i(vm4) at=40u
let i_a1_ua = 1e6*i_a1
let i_a3_ua = 1e6*i_a3
let i_trim_ua = 1e6*i_trim
print i_a1_ua i_a3_ua i_trim_ua
.endc
.end
