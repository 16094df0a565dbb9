* gain and difference networks at the operating levels

* drive the gain network's outputs at full scale, its feedback nodes load nothing but the gates
Vout1 out1 0 DC {vcm + 62.5m} AC 0.5
Vout2 out2 0 DC {vcm - 62.5m} AC -0.5
XGAIN out1 fb1 fb2 out2 0 gain_network

* drive every port of the difference network at its quiescent level, through steps of 0 V
Vin1 in1source 0 {vcm}
Vin2 in2source 0 {vcm}
Vneg neg 0 {0.8*vcm + 0.18}
Vpos pos 0 {0.8*vcm + 0.18}
Vout outsource 0 0.9
Vref refsource 0 0.9
Vstep_in1 in1 in1source 0
Vstep_in2 in2 in2source 0
Vstep_out out outsource 0
Vstep_ref ref refsource 0
XDIFF in1 in2 neg pos out ref 0 diff_network

* supply of the substrate ties only
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg

.control
set num_threads=1

* gain network: one string current through R2a, Rg and R2b
op
let string = -vout1#branch
let r2a = (v(out1)-v(fb1))/string
let rg = (v(fb1)-v(fb2))/string
let r2b = (v(fb2)-v(out2))/string
print r2a rg r2b
set base = $curplot

* difference network: each resistor from a 1 mV step at its own port
alter vstep_in2 dc = 1m
op
let r3a = 1m/({$base}.vstep_in2#branch - vstep_in2#branch)
print r3a
alter vstep_in2 dc = 0
alter vstep_out dc = 1m
op
let r4a = 1m/({$base}.vstep_out#branch - vstep_out#branch)
print r4a
alter vstep_out dc = 0
alter vstep_in1 dc = 1m
op
let r3b = 1m/({$base}.vstep_in1#branch - vstep_in1#branch)
print r3b
alter vstep_in1 dc = 0
alter vstep_ref dc = 1m
op
let r4b = 1m/({$base}.vstep_ref#branch - vstep_ref#branch)
print r4b
alter vstep_ref dc = 0

* Cf from the admittance of R2 || Cf at 10 kHz
ac lin 1 10k 10k
let z2 = (v(out1)-v(out2)-v(fb1)+v(fb2))/(v(fb1)-v(fb2))*{$base}.rg/2
let y2 = 1/z2
let cf = imag(y2)/(2*pi*10k)
print cf
