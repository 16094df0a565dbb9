* sicflicker supply: idle current after start-up
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
save i(vdd)
tran 0.1u 100u 0 0.2u

* idle current, averaged well after the bias has settled
let supply = -i(vdd)
meas tran idd avg supply from=80u to=100u
let idd_ua = idd*1e6
print idd_ua
.endc
