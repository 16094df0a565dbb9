* sicflicker noise: input-referred noise from 0.1 Hz to 1 kHz
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* Vsp carries the whole differential input, so inoise is referred to INP-INN
noise v(out,ref) vsp dec 20 0.1 1k
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms

* spot densities at 1 Hz and 1 kHz, points 20 and 80 of the sweep
setplot noise1
let vn_1hz_nv = inoise_spectrum[20]*1e9
let vn_1khz_nv = inoise_spectrum[80]*1e9
print frequency[20] frequency[80] vn_1hz_nv vn_1khz_nv

* write the density to 1 MHz for the datasheet, in a sweep of its own so the band figures stay
noise v(out,ref) vsp dec 20 0.1 1meg
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
.endc
