* sicflicker ac: -3 dB bandwidth into 10 pF
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.param acdiff=1
.ac dec 40 1 10meg

.control
set num_threads=1
save v(out) v(ref)
run
let gain_db = db(v(out)-v(ref))
let flat_db = gain_db[0]
meas ac bw when gain_db=flat_db-3 fall=1
let bw_khz = bw/1e3
print flat_db bw_khz
wrdata ac_response.txt gain_db
.endc
