* opamp_in open-loop gain on its network load

* feed the supply, bias sink and input
Vdd vdd 0 {vdd}
Ib1 ib1 0 5u
Vin inp 0 DC {vcm} AC 1

* close the loop at DC only, so the output sits at the input level
XA1 vdd 0 inp inn out ib1 tp tn opamp_in
Rservo out inn 1G
Cservo inn 0 1

* load the output like R2a and half of Rg to the differential midpoint, in parallel with R3 into A3
Rload out loadmid 80k
Vload loadmid 0 {vcm}
Cload out 0 7p

.control
set num_threads=1
save v(out) v(inp) v(inn)
ac dec 10 0.1 100meg

* gain at 1 Hz and the unity-gain frequency
let aol = abs(v(out)/(v(inp)-v(inn)))
meas ac aol_1hz find aol at=1
meas ac unity when aol=1 cross=last
let aol_db = 20*log10(aol_1hz)
let ugf_mhz = unity/1e6
print aol_db ugf_mhz
.endc
.end
