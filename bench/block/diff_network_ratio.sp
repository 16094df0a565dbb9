* diff_network ratio match

* drive the inputs at full scale about the common mode, and OUT and REF where A3 would hold them
Vin1 in1 0 {vcm + 62.5m}
Vin2 in2 0 {vcm - 62.5m}
Vout out 0 1.4
Vref ref 0 0.9
XDIFF in1 in2 neg pos out ref 0 diff_network

.control
set num_threads=1
save v(in1) v(in2) v(neg) v(pos) v(out) v(ref)

* report R4a/R3a - R4b/R3b from the divider taps, in percent of their mean
op
let ratio_a = (v(out) - v(neg))/(v(neg) - v(in2))
let ratio_b = (v(ref) - v(pos))/(v(pos) - v(in1))
let ratio_diff_pct = 200*(ratio_a - ratio_b)/(ratio_a + ratio_b)
print ratio_a ratio_b ratio_diff_pct
.endc
.end
