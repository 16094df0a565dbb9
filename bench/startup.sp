* sicflicker startup: bias settling after a 10 us supply ramp
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.tran 20n 100u 0 50n

.control
set num_threads=1
save v(xdut.xbias.vr)
run

* last moment outside 1 % of the settled core current, measured as I R
let core = v(xdut.xbias.vr)
let final = core[length(core)-1]
let outside = abs(core/final-1) gt 0.01
* a core that is already within 1 % when the ramp ends has settled at 0 us
let late = vecmax(time*outside)-10u
let settle_us = 1e6*(late+abs(late))/2
let settle_from_start_us = 1e6*vecmax(time*outside)
print final settle_us settle_from_start_us
.endc
