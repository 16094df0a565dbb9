* full-scale chord, as the gain bench takes it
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
print gain_vv
set gain_level = "$&gain_vv"
alter vsp dc = 0
alter vsn dc = 0

* pin currents at zero input
op
let ref_current_ua = -vref#branch*1e6
let input_current_na = -vsp#branch*1e9
let supply_ua = -vdd#branch*1e6
print ref_current_ua input_current_na supply_ua

* input-referred noise from 0.1 Hz to 1 kHz, as the noise bench takes it
noise v(out,ref) vsp dec 20 0.1 1k
let vn_uvrms = inoise_total*1e6
print vn_uvrms

* noise density at both ends of the band
setplot previous
let en_low_nv = inoise_spectrum[0]*1e9
let en_high_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print en_low_nv en_high_nv

* -3 dB bandwidth into 10 pF, as the ac bench takes it
alter vsp ac = 0.5
alter vsn ac = -0.5
ac dec 40 1 10meg
let gain_db = db(v(out)-v(ref))
let flat_db = gain_db[0]
meas ac bw when gain_db=flat_db-3 fall=1
let bw_khz = bw/1e3
print bw_khz
