* trim search at 27 C: the code that brings v(out,ref) nearest zero
* It expects the fixture's sources and leaves the chosen code applied,
* the part at the corner's temperature, and in the const plot:
* trim_code, trim_gain (V/V at the code) and trim_out (v(out,ref) at zero input).

op
let corner_temp = v(temperature)
let supply = v(vdd)
set corner_temp = "$&corner_temp"
set last = $curplot
option temp=27
setplot const
let supply = {$last}.supply

* state: step 0 and 1 read both ends, 2 to 7 set one bit each, 8 tries code+1, 9 applies the code
let trim_step = 0
let trim_code = 0
let trim_sign = 1
let trim_end = 0
let trim_out = 0
while trim_step lt 10
  if trim_step eq 0
    let trim_try = 0
  end
  if trim_step eq 1
    let trim_try = 63
  end
  if trim_step ge 2
    let trim_try = trim_code + 2^(7-trim_step)
  end
  if trim_step eq 8
    let trim_try = trim_code + 1
  end
  if trim_step eq 9
    let trim_try = trim_code
  end
  if trim_try gt 63
    let trim_try = 63
  end

  * apply the code
  let level0 = supply*(trim_try - 2*floor(trim_try/2))
  let level1 = supply*(floor(trim_try/2) - 2*floor(trim_try/4))
  let level2 = supply*(floor(trim_try/4) - 2*floor(trim_try/8))
  let level3 = supply*(floor(trim_try/8) - 2*floor(trim_try/16))
  let level4 = supply*(floor(trim_try/16) - 2*floor(trim_try/32))
  let level5 = supply*floor(trim_try/32)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  op
  let trim_now = v(out)-v(ref)
  set last = $curplot
  setplot const
  let trim_now = {$last}.trim_now

  * update the state
  if trim_step eq 0
    let trim_end = trim_now
    let trim_out = trim_now
  end
  if trim_step eq 1
    let trim_sign = (trim_now-trim_end)/(abs(trim_now-trim_end)+1e-30)
  end
  if trim_step ge 2
    if trim_step lt 8
      if trim_sign*trim_now le 0
        let trim_code = trim_try
        let trim_out = trim_now
      end
    end
  end
  if trim_step eq 8
    if abs(trim_now) lt abs(trim_out)
      let trim_code = trim_try
      let trim_out = trim_now
    end
  end
  let trim_step = trim_step + 1
end

* read the gain at the chosen code, which step 9 left applied, at 27 C
alter vsp dc = 0.5m
alter vsn dc = -0.5m
op
let trim_gain = (v(out)-v(ref)-{$last}.trim_now)/1m
set gain_plot = $curplot
alter vsp dc = 0
alter vsn dc = 0
setplot const
let trim_out = {$last}.trim_now
let trim_gain = {$gain_plot}.trim_gain
option temp=$corner_temp
