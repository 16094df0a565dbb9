* opamp_out open-loop gain on its network load

* feed the supply, bias sink, reference and input-stage outputs
Vdd vdd 0 {vdd}
Ib3 ib3 0 5u
Vin1 in1 0 {vcm}
Vin2 in2 0 {vcm}
Vref refsource 0 0.9
Rref refsource ref 10

* close A3 on its network and 10 pF, and break the loop at its inverting input for AC only
XDIFF in1 in2 neg pos out ref 0 diff_network
XA3 vdd 0 pos a3 out ib3 opamp_out
Cload out 0 10p
Vprobe a3 neg DC 0 AC 1

.control
set num_threads=1
save v(out) v(a3) v(pos)
ac dec 10 0.1 10

* gain from the inverting input to OUT at 1 Hz, with POS held by the network
let aol = abs(v(out)/(v(pos) - v(a3)))
meas ac aol_1hz find aol at=1
let aol_db = 20*log10(aol_1hz)
print aol_db
.endc
.end
