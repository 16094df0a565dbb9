bias output currents after power-up
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 ib_a1 ib_a2 ib_a3 ib_trim ib_trim2 bias
* the second trim DAC (on A2, held at code 32) draws like the first
XMl5 ib_trim2 ib_trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* load the outputs with pfet diodes like the amplifiers' own
Vm1 d1 ib_a1 0
XMl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Vm3 d3 ib_a3 0
XMl3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Vm4 d4 ib_trim 0
XMl4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* hold IB_A2 at 1.2 V, then step it to 0.4 V
Vm2 d2 ib_a2 0
V2 d2 0 pwl(0 0 10u 1.2 40u 1.2 42u 0.4)

.control
set num_threads=1
save i(vdd) i(vm1) i(vm2) i(vm3) i(vm4) v(d1) v(d4) v(xbias.vr)
save @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpy.msky130_fd_pr__pfet_01v8[id]
tran 10n 60u

* read the outputs and their diode voltages once the supply is up
meas tran i_a1 find i(vm1) at=39u
meas tran i_a3 find i(vm3) at=39u
meas tran i_trim find i(vm4) at=39u
meas tran i_a2 find i(vm2) at=39u
meas tran i_a2_0v4 find i(vm2) at=59u
meas tran vd_a1 find v(d1) at=39u
meas tran vd_trim find v(d4) at=39u
meas tran v_vr find v(xbias.vr) at=39u
meas tran idd find i(vdd) at=39u

* read every start-up device
meas tran i_msu find @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] at=39u
meas tran i_ms find @m.xbias.xms.msky130_fd_pr__nfet_01v8[id] at=39u
meas tran i_mpu find @m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id] at=39u
meas tran i_mpy find @m.xbias.xmpy.msky130_fd_pr__pfet_01v8[id] at=39u

* take the core as the supply current less the three diode loads
let i_out_ua = 1e6*(i_a1 + i_a2 + i_a3 + i_trim)/4
let i_core_ua = 1e6*(-idd - i_a1 - i_a3 - i_trim)
let i_startup_na = 1e9*(abs(i_msu) + abs(i_ms) + abs(i_mpu) + abs(i_mpy))
let sat_err_pct = 100*(i_a2_0v4/i_a2 - 1)
let match_pct = 100*(i_trim/i_a1 - 1)
print i_out_ua i_core_ua i_startup_na sat_err_pct match_pct vd_a1 vd_trim
.endc
.end
