* opamp_out loop on the difference network and 10 pF

* feed the supply, bias sink, reference and input-stage outputs
Vdd vdd 0 {vdd}
Ib3 ib3 0 5u
Vin1 in1 0 {vcm}
Vin2 in2 0 {vcm}
Vref refsource 0 0.9
Rref refsource ref 10

* close A3 on its network and load
XDIFF in1 in2 neg pos out ref 0 diff_network
XA3 vdd 0 pos a3 out ib3 opamp_out
Cload out 0 10p

* probe the inverting input
Vprobe a3 neg DC 0 AC 0
Iprobe 0 neg DC 0 AC 0

.control
set num_threads=1
op

* inject a voltage
alter Vprobe ac = 1
ac dec 20 1 100meg
set voltage = $curplot

* inject a current
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 1 100meg

* compute the return ratio and the loaded open-loop gain
let vv = {$voltage}.v(neg)
let iv = {$voltage}.vprobe#branch
let vi = v(neg)
let ii = vprobe#branch
let ratio = -1/(1-1/(2*(iv*vi-vv*ii)-vv-ii))
let ratio_db = db(ratio)
let ratio_phase = 180/pi*cph(ratio)
let aol_db = db({$voltage}.v(out)/{$voltage}.v(a3))
let gbw = 100k*mag({$voltage}.v(out)/{$voltage}.v(a3))
meas ac fc_hz when ratio_db=0 cross=last
meas ac phase_fc_deg find ratio_phase at=fc_hz
meas ac aol_a3_db find aol_db at=1
meas ac gbw_hz find gbw at=100k
let pm_a3_deg = 180+phase_fc_deg
print pm_a3_deg fc_hz aol_a3_db gbw_hz
.endc
.end
