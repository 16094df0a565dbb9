* common-mode shift at the applied trim code
* It expects the fixture's sources and leaves, in the plot of its last operating point:
* gain (V/V at the upper end), cmrr (dB) and shift_in_uv (the output shift from vcm 0.4 to
* 0.65 V, referred to the input).

* output at both ends of the common mode
alter vexc dc = 0.8
op
let out_low = v(out)-v(ref)
set low = $curplot
alter vexc dc = 1.3
op
let out_high = v(out)-v(ref)
set high = $curplot

* differential gain at the upper end
alter vsp dc = 0.5m
alter vsn dc = -0.5m
op
let gain = (v(out)-v(ref)-{$high}.out_high)/1m
let shift = abs({$high}.out_high-{$low}.out_low)
let cmrr = db(gain*0.25/shift)
let shift_in_uv = 1e6*({$high}.out_high-{$low}.out_low)/gain
alter vsp dc = 0
alter vsn dc = 0
