* sicflicker trim_ends: the trim correction's change over the common mode at codes 0 and 63
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
op
let supply = v(vdd)
set last = $curplot
setplot const
let supply = {$last}.supply

* codes 32, 0 and 63 in turn
foreach code 32 0 63
  setplot const
  let level = supply*floor($code/32)
  alter vtrim5 dc = $&level
  let level = supply*floor($code/63)
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  alter vtrim4 dc = $&level

  .include cm_shift.ctl
  set code$code = $curplot
end

* trim term at each end of the code range, and the larger of the two
setplot const
let trim_term_code0_uv = {$code0}.shift_in_uv - {$code32}.shift_in_uv
let trim_term_code63_uv = {$code63}.shift_in_uv - {$code32}.shift_in_uv
let trim_term_ends_uv = trim_term_code0_uv
if abs(trim_term_code63_uv) > abs(trim_term_code0_uv)
  let trim_term_ends_uv = trim_term_code63_uv
end
print trim_term_code0_uv trim_term_code63_uv trim_term_ends_uv
.endc
