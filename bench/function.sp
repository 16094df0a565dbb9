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

* DC levels at zero input, for comparison with the loop bench's copy of the top netlist
save v(xdut.out1) v(xdut.out2)
alter vsp dc = 0
alter vsn dc = 0
op
let dc_out1_v = v(xdut.out1)
let dc_out2_v = v(xdut.out2)
let dc_out_v = v(out)
print dc_out1_v dc_out2_v dc_out_v
.endc
