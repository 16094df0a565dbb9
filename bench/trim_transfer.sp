* sicflicker trim_transfer: input-referred trim correction at each of the 64 codes
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* output at code 32 and zero input
op
let supply = v(vdd)
let out_mid = v(out)-v(ref)
let out_code = vector(64)
let gain = 0
let index = 0

* gain at code 32 from a 1 mV step
alter vsp dc = 0.5m
alter vsn dc = -0.5m
op
let op1.gain[0] = (v(out)-v(ref)-op1.out_mid)/1m
alter vsp dc = 0
alter vsn dc = 0

* sweep the code, one operating point each, results kept in the first plot
while op1.index < 64
  let rest = op1.index
  let bit5 = floor(rest/32)
  let rest = rest - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level = bit0*op1.supply
  alter vtrim0 dc = $&level
  let level = bit1*op1.supply
  alter vtrim1 dc = $&level
  let level = bit2*op1.supply
  alter vtrim2 dc = $&level
  let level = bit3*op1.supply
  alter vtrim3 dc = $&level
  let level = bit4*op1.supply
  alter vtrim4 dc = $&level
  let level = bit5*op1.supply
  alter vtrim5 dc = $&level
  op
  let op1.out_code[op1.index] = v(out)-v(ref)
  let op1.index = op1.index + 1
end
setplot op1

* correction referred to the input, zero at code 32, positive where the code raises OUT
let code = vector(64)
let correction_uv = 1e6*(out_code - out_code[32])/gain
let steps_uv = correction_uv[1,63] - correction_uv[0,62]
let step_uv = (correction_uv[63] - correction_uv[0])/63
let dnl = steps_uv/step_uv - 1
let inl = (correction_uv - correction_uv[0])/step_uv - code

* figures, step sizes as magnitudes
let correction_code0_uv = correction_uv[0]
let correction_code63_uv = correction_uv[63]
let lsb_uv = abs(step_uv)
let step_max_uv = vecmax(abs(steps_uv))
let step_min_uv = vecmin(abs(steps_uv))
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let code32_vos_uv = 1e6*out_code[32]/gain
print gain correction_code0_uv correction_code63_uv lsb_uv step_max_uv step_min_uv
print dnl_max_lsb inl_max_lsb code32_vos_uv

* table for the datasheet: code, correction in uV
setscale code
wrdata trim_transfer.txt correction_uv
.endc
