* sicflicker cmrr: DC CMRR over the input common mode, at the part's own trim code
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1
.include trim_search.ctl

* trimmed, then at code 32 for comparison
foreach pass 1 2
  if $pass eq 2
    alter vtrim0 dc = 0
    alter vtrim1 dc = 0
    alter vtrim2 dc = 0
    alter vtrim3 dc = 0
    alter vtrim4 dc = 0
    alter vtrim5 dc = $&supply
  end

  .include cm_shift.ctl
  set pass$pass = $curplot
end

setplot const
let code = trim_code
let gain = {$pass1}.gain
let cmrr_db = {$pass1}.cmrr
let cmrr_code32_db = {$pass2}.cmrr

* input-referred output shift over the common-mode span, trimmed and at code 32; their
* difference is the trim term: the correction's own change with the common mode
let shift_uv = {$pass1}.shift_in_uv
let shift_code32_uv = {$pass2}.shift_in_uv
let trim_term_uv = shift_uv - shift_code32_uv
print code gain cmrr_db cmrr_code32_db shift_uv shift_code32_uv trim_term_uv
.endc
