* sicflicker offset: input offset before trim, code 32
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* output at zero input
op
let out_zero = v(out)-v(ref)
set zero = $curplot

* gain from a 1 mV step
alter vsp dc = 0.5m
alter vsn dc = -0.5m
op
let gain = (v(out)-v(ref)-{$zero}.out_zero)/1m
let vos_mv = {$zero}.out_zero/gain*1e3
print gain vos_mv
.endc
