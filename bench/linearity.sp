* sicflicker linearity: deviation from the best straight line over the +/-5 mV full scale
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* 11 operating points from -5 mV to +5 mV, INP and INN moved in opposite directions
op
let points = 11
let source_span = 5m
let inputs = vector(11)
let outputs = vector(11)
let index = 0
while op1.index < op1.points
  let level = (op1.index/(op1.points-1)-0.5)*op1.source_span
  alter vsp dc = $&level
  let level_n = -level
  alter vsn dc = $&level_n
  op
  let op1.inputs[op1.index] = v(inp)-v(inn)
  let op1.outputs[op1.index] = v(out)-v(ref)
  let op1.index = op1.index + 1
end
setplot op1

* least-squares line through the points
let mean_in = mean(inputs)
let mean_out = mean(outputs)
let slope = mean((inputs-mean_in)*(outputs-mean_out))/mean((inputs-mean_in)^2)
let deviation_uv = 1e6*(outputs-mean_out-slope*(inputs-mean_in))
let gain_vv = slope

* worst deviation at OUT, and in % of the 1 V output span
let worst_dev_uv = vecmax(abs(deviation_uv))
let worst_dev_pct = worst_dev_uv*1e-4
print gain_vv worst_dev_uv worst_dev_pct

* table for the record: input, output, input, deviation
setscale inputs
wrdata linearity.txt outputs deviation_uv
.endc
