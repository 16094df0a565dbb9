* opamp_in loop on the input-stage load

* feed the supply, bias sinks and bridge
Vdd vdd 0 {vdd}
Ib1 ib1 0 5u
Ib2 ib2 0 5u
Ib3 ib3 0 5u
Vcm cm 0 {vcm}
Rinp cm inp 500
Rinn cm inn 500
Vref refsource 0 0.9
Rref refsource ref 10

* close the input stage on A3 and the output load
XA1 vdd 0 inp a1 out1 ib1 tp1 tn1 opamp_in
XA2 vdd 0 inn a2 out2 ib2 tp2 tn2 opamp_in
XGAIN out1 fb1 fb2 out2 0 gain_network
XDIFF out1 out2 neg pos out ref 0 diff_network
XA3 vdd 0 pos neg out ib3 opamp_out
Cload out 0 10p

* probe both inverting inputs, series voltage and current into the network side
Vprobe1 a1 fb1 DC 0 AC 0
Iprobe1 0 fb1 DC 0 AC 0
Vprobe2 a2 fb2 DC 0 AC 0
Iprobe2 0 fb2 DC 0 AC 0

* drive the diode node of A2, hold its first-stage output for the mirror pole
Imirror 0 tn2 DC 0 AC 0
Vhold tp2 hold 0
Chold hold 0 1e-18

.control
set num_threads=1
op

* break A1, A2, both in phase (common mode) and both in antiphase
foreach mode 1 2 3 4
  set k1 = 1
  set k2 = 0
  set side = 1
  if $mode eq 2
    set k1 = 0
    set k2 = 1
    set side = 2
  end
  if $mode eq 3
    set k2 = 1
  end
  if $mode eq 4
    set k2 = -1
  end

  * inject a voltage
  alter Vprobe1 ac = $k1
  alter Vprobe2 ac = $k2
  ac dec 20 1 100meg
  set voltage = $curplot

  * inject a current
  alter Vprobe1 ac = 0
  alter Vprobe2 ac = 0
  alter Iprobe1 ac = $k1
  alter Iprobe2 ac = $k2
  ac dec 20 1 100meg
  alter Iprobe1 ac = 0
  alter Iprobe2 ac = 0

  * compute the return ratio and the loaded open-loop gain
  let vv = {$voltage}.v(fb{$side})
  let iv = {$voltage}.vprobe{$side}#branch
  let vi = v(fb{$side})
  let ii = vprobe{$side}#branch
  let ratio = -1/(1-1/(2*(iv*vi-vv*ii)-vv-ii))
  let ratio_db = db(ratio)
  let ratio_phase = 180/pi*cph(ratio)
  let aol = {$voltage}.v(out{$side})/{$voltage}.v(a{$side})
  let aol_db = db(aol)
  let gbw = 100k*mag(aol)
  meas ac crossover when ratio_db=0 cross=last
  meas ac phase_fc find ratio_phase at=crossover
  meas ac aol_dc find aol_db at=1
  meas ac gbw_100k find gbw at=100k
  let margin = 180+phase_fc
  set result = $curplot
  setplot const
  let pm_mode{$mode}_deg = {$result}.margin
  let fc_mode{$mode}_hz = {$result}.crossover
  let aol_mode{$mode}_db = {$result}.aol_dc
  let gbw_mode{$mode}_hz = {$result}.gbw_100k
end

* find the mirror pole
alter Imirror ac = 1
alter Chold = 1
ac dec 20 1 100meg
let mirror_db = db(vhold#branch)
meas ac mirror_low find mirror_db at=10
let mirror_3db = mirror_low-3
meas ac fmirror when mirror_db=mirror_3db
set result = $curplot
setplot const
let fmirror_hz = {$result}.fmirror

* print the figures
let pm_a1_single_deg = pm_mode1_deg
let pm_a2_single_deg = pm_mode2_deg
let pm_cm_deg = pm_mode3_deg
let pm_dm_deg = pm_mode4_deg
let fc_cm_hz = fc_mode3_hz
let fc_dm_hz = fc_mode4_hz
let aol_a1_db = aol_mode1_db
let aol_a2_db = aol_mode2_db
let gbw_hz = gbw_mode2_hz
let mirror_ratio = fmirror_hz/gbw_hz
print pm_a1_single_deg pm_a2_single_deg pm_cm_deg pm_dm_deg fc_cm_hz fc_dm_hz
print aol_a1_db aol_a2_db gbw_hz fmirror_hz mirror_ratio
.endc
.end
