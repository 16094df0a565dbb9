* sicflicker loop: phase margins by Tian's method in the whole circuit
.include fixture.spice

* ina assembled from its cells, with a probe at each amplifier output
XA1 vdd 0 inp fb1 a1 ib_a1 trimp1 trimn1 opamp_in
XA2 vdd 0 inn fb2 a2 ib_a2 trimp2 trimn2 opamp_in
XGAIN out1 fb1 fb2 out2 0 gain_network
XDIFF out1 out2 neg pos out ref 0 diff_network
XA3 vdd 0 pos neg a3 ib_a3 opamp_out
XBIAS vdd 0 ib_a1 ib_a2 ib_a3 ib_trim1 ib_trim2 bias
XTRIM1 vdd 0 ref inp ib_trim1 trim0 trim1 trim2 trim3 trim4 trim5 trimp1 trimn1 trim_dac
XTRIM2 vdd 0 ref inn ib_trim2 0 0 0 0 0 vdd trimp2 trimn2 trim_dac

* wire estimates of input_stage and ina, which this copy must carry as well
Cw_fb1 fb1 0 0.5f
Cw_fb2 fb2 0 0.5f
Cw_jog1 out1 0 12f
Cw_jog2 out2 0 12f
Cw_out1 out1 0 51f
Cw_out2 out2 0 45f
Cw_pos pos 0 83f
Cw_neg neg 0 65f
Cw_out out 0 33f
Cw_ref ref 0 142f
Cw_inp inp 0 20f
Cw_inn inn 0 78f
Cw_ib_a1 ib_a1 0 80f
Cw_ib_a2 ib_a2 0 43f
Cw_ib_a3 ib_a3 0 31f
Cw_ib_trim1 ib_trim1 0 89f
Cw_ib_trim2 ib_trim2 0 54f
Cw_trimp1 trimp1 0 7f
Cw_trimn1 trimn1 0 8f
Cw_trimp2 trimp2 0 31f
Cw_trimn2 trimn2 0 27f

* probes: a series voltage and a shunt current into the load side
Vprobe1 out1 a1 DC 0 AC 0
Iprobe1 0 out1 DC 0 AC 0
Vprobe2 out2 a2 DC 0 AC 0
Iprobe2 0 out2 DC 0 AC 0
Vprobe3 out a3 DC 0 AC 0
Iprobe3 0 out DC 0 AC 0

.control
set num_threads=1
save v(out1) v(out2) v(out) i(vprobe1) i(vprobe2) i(vprobe3)

* DC levels, for comparison with the function bench, which builds the top from ina
op
let dc_out1_v = v(out1)
let dc_out2_v = v(out2)
let dc_out_v = v(out)
print dc_out1_v dc_out2_v dc_out_v

* modes: 1 breaks A1, 2 breaks A2, 3 breaks A1 and A2 together, 4 breaks A3
foreach mode 1 2 3 4
  if $mode eq 1
    set probes = ( 1 )
  end
  if $mode eq 2
    set probes = ( 2 )
  end
  if $mode eq 3
    set probes = ( 1 2 )
  end
  if $mode eq 4
    set probes = ( 3 )
  end
  set seen = $probes[1]
  if $seen eq 3
    set node = out
  else
    set node = out$seen
  end

  * voltage injection
  foreach probe $probes
    alter @vprobe{$probe}[acmag] = 1
  end
  ac dec 20 10 100meg
  let vx = v({$node})
  let ix = i(vprobe{$seen})
  set voltage = $curplot

  * current injection
  foreach probe $probes
    alter @vprobe{$probe}[acmag] = 0
    alter @iprobe{$probe}[acmag] = 1
  end
  ac dec 20 10 100meg
  let vx = v({$node})
  let ix = i(vprobe{$seen})
  foreach probe $probes
    alter @iprobe{$probe}[acmag] = 0
  end

  * loop gain and margin
  let loop = -1/(1-1/(2*({$voltage}.ix*vx-{$voltage}.vx*ix)+{$voltage}.vx+ix))
  let loop_mag = abs(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_phase = loop_phase-360*floor(loop_phase[0]/360+0.5)
  meas ac crossover when loop_mag=1 cross=last
  meas ac phase find loop_phase when loop_mag=1 cross=last
  let margin = 180+phase
  let crossover_khz = crossover/1e3
  set result = $curplot
  setplot const
  let pm_mode{$mode}_deg = {$result}.margin
  let fc_mode{$mode}_khz = {$result}.crossover_khz
end

* A1 and A2 take the lower of their single and common-mode margins
setplot const
let pm_a1_single_deg = pm_mode1_deg
let pm_a2_single_deg = pm_mode2_deg
let pm_cm_deg = pm_mode3_deg
let pm_a1_deg = (pm_mode1_deg+pm_mode3_deg-abs(pm_mode1_deg-pm_mode3_deg))/2
let pm_a2_deg = (pm_mode2_deg+pm_mode3_deg-abs(pm_mode2_deg-pm_mode3_deg))/2
let pm_a3_deg = pm_mode4_deg
print pm_a1_single_deg pm_a2_single_deg pm_cm_deg fc_mode1_khz fc_mode2_khz fc_mode3_khz fc_mode4_khz
print pm_a1_deg pm_a2_deg pm_a3_deg
.endc
