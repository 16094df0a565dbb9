* sicflicker cmrr: DC CMRR over the input common mode, at the part's own trim code
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
.include trim_search.ctl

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
let cmrr_db = db(gain*0.25/shift)
let code = const.trim_code
print code gain cmrr_db
.endc
