* sicflicker function: full-scale step from power-up
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

* -5 mV from power-up, +5 mV after 150 us
.param vdiff=-5m vstep=5m tstep=150u

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn)
tran 0.1u 300u 0 0.2u

* settled levels before and after the step
let output = v(out)-v(ref)
let input = v(inp)-v(inn)
meas tran out_low avg output from=130u to=150u
meas tran out_high avg output from=280u to=300u
meas tran in_low avg input from=130u to=150u
meas tran in_high avg input from=280u to=300u
meas tran ripple pp output from=280u to=300u
let gain_vv = (out_high-out_low)/(in_high-in_low)
let ripple_mv = ripple*1e3
print gain_vv ripple_mv out_low out_high
.endc
