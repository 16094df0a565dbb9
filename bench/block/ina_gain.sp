* ina differential gain

* feed the supply, the reference and trim code 32
Vdd vdd 0 {vdd}
Vref refsource 0 0.9
Rref refsource ref 10
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 0 1k
Rtrim5 trim5 vdd 1k

* drive the inputs about the common mode
Vcm cm 0 {vcm}
Vdiff dp 0 0
Ep inp cm dp 0 0.5
En inn cm dp 0 -0.5

XINA vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina
Cload out 0 10p

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn)

* differential gain over full scale
dc Vdiff -5m 5m 5m
let gain_vv = (v(out)[2]-v(ref)[2]-v(out)[0]+v(ref)[0])/(v(inp)[2]-v(inn)[2]-v(inp)[0]+v(inn)[0])
let out_mid_v = v(out)[1]-v(ref)[1]
print gain_vv out_mid_v
.endc
.end
