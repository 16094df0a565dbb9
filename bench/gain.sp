* sicflicker gain: closed-loop gain error at DC, loaded open-loop gains
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* full scale, both ends
alter vsp dc = -2.5m
alter vsn dc = 2.5m
op
let out_low = v(out)-v(ref)
let in_low = v(inp)-v(inn)
set low = $curplot
alter vsp dc = 2.5m
alter vsn dc = -2.5m
op
let gain_vv = (v(out)-v(ref)-{$low}.out_low)/(v(inp)-v(inn)-{$low}.in_low)
let error_pct = (gain_vv/100-1)*100
print gain_vv error_pct

* open-loop gain of each amplifier on its real load, from the closed loop at 0.1 Hz
alter vsp dc = 0
alter vsn dc = 0
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 0.1 0.1
let aol1_db = db(v(xdut.out1)/(v(inp)-v(xdut.xin.fb1)))
let aol2_db = db(v(xdut.out2)/(v(inn)-v(xdut.xin.fb2)))
let aol3_db = db(v(out)/(v(xdut.pos)-v(xdut.neg)))
print aol1_db aol2_db aol3_db
.endc
