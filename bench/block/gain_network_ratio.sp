* gain_network ratio

* drive the network from ideal sources at the common mode
Vout1 out1 0 {vcm + 62.5m}
Vout2 out2 0 {vcm - 62.5m}
XGAIN out1 fb1 fb2 out2 0 gain_network

.control
set num_threads=1
save v(out1) v(out2) v(fb1) v(fb2)

* report the closed-loop gain that the network sets, 1 + (R2a + R2b)/Rg
op
let ratio = (v(out1) - v(out2))/(v(fb1) - v(fb2))
print ratio
.endc
.end
