* opamp_out input noise

* feed the supply, bias sink and input
Vdd vdd 0 {vdd}
Ib3 ib3 0 5u
Vin inp 0 DC {vcm} AC 1

* load the follower with R4 and 10 pF
XA3 vdd 0 inp out out ib3 opamp_out
Rload out loadmid 263k
Vload loadmid 0 {vcm}
Cload out 0 10p

.control
set num_threads=1
set sqrnoise

* integrate from 0.1 Hz to 1 kHz
noise v(out) Vin dec 20 0.1 1k
setplot noise2
let vn_uvrms = 1e6*sqrt(inoise_total)
print vn_uvrms

* read spot densities, 20 points a decade from 0.1 Hz
noise v(out) Vin dec 20 0.1 1meg
setplot noise3
let density = 1e9*sqrt(inoise_spectrum)
let en_1hz_nv = density[20]
let en_10hz_nv = density[40]
let en_1khz_nv = density[80]
let en_100khz_nv = density[120]
print en_1hz_nv en_10hz_nv en_1khz_nv en_100khz_nv
.endc
.end
