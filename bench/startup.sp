* sicflicker startup: bias settling after a 10 us supply ramp
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
save v(xdut.xbias.vr)

* running level of the core, measured as I R, from the operating point
op
let running = v(xdut.xbias.vr)
set running_level = "$&running"

tran 20n 100u 0 50n

* last moment outside 1 % of the running level, counted from the end of the ramp
let core = v(xdut.xbias.vr)
let target = $running_level
let final = core[length(core)-1]
let outside = abs(core/target-1) gt 0.01
let late = vecmax(time*outside)-10u
let settle_us = 1e6*(late+abs(late))/2
let settle_from_start_us = 1e6*vecmax(time*outside)

* A core that never starts reads the whole run. The 20 mV floor lies well below the running level
* (50 to 89 mV over the corners), so an operating point in the zero state fails too.
let running_mv = 1e3*target
if target lt 20m
  let settle_us = 100
end
print running_mv final settle_us settle_from_start_us
.endc
