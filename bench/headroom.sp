* sicflicker headroom: tail and input-pair Vsd of A1, A2 and A3 at full scale, and the trim tails' margin
.include fixture.spice
Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina

.control
set num_threads=1

* both ends of full scale, since A3's input common mode follows the signal
foreach end 1 2
  if $end eq 1
    alter vsp dc = 2.5m
    alter vsn dc = -2.5m
  else
    alter vsp dc = -2.5m
    alter vsn dc = 2.5m
  end
  op

  * tail: the cascoded current source as a whole
  let a1_tail = v(vdd)-v(xdut.xin.xa1.tail)
  let a2_tail = v(vdd)-v(xdut.xin.xa2.tail)
  let a3_tail = v(vdd)-v(xdut.xa3.tail)

  * input pair: the side with the higher drain
  let side1 = v(xdut.xin.xa1.tail)-v(xdut.trimp1)
  let side2 = v(xdut.xin.xa1.tail)-v(xdut.trimn1)
  let a1_pair = (side1+side2-abs(side1-side2))/2
  let side1 = v(xdut.xin.xa2.tail)-v(xdut.trimp2)
  let side2 = v(xdut.xin.xa2.tail)-v(xdut.trimn2)
  let a2_pair = (side1+side2-abs(side1-side2))/2
  let side1 = v(xdut.xa3.tail)-v(xdut.xa3.first)
  let side2 = v(xdut.xa3.tail)-v(xdut.xa3.diode)
  let a3_pair = (side1+side2-abs(side1-side2))/2
  let a3_cm = (v(xdut.pos)+v(xdut.neg))/2

  * trim tails: Vsd over Vdsat of MT and MTC, the lower of the two in both trim cells
  let aux_tail = 1
  foreach cell xtrim1 xtrim2
    let vsd_mt = v(vdd)-v(xdut.{$cell}.xt)
    let vsd_mtc = v(xdut.{$cell}.xt)-v(xdut.{$cell}.cs)
    let margin_mt = vsd_mt-abs(@m.xdut.{$cell}.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_mtc = vsd_mtc-abs(@m.xdut.{$cell}.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let aux_tail = (aux_tail+margin_mt-abs(aux_tail-margin_mt))/2
    let aux_tail = (aux_tail+margin_mtc-abs(aux_tail-margin_mtc))/2
  end
  set plot$end = $curplot
end

* the lower of both ends, in mV
setplot const
let a1_tail_vsd_mv = 1e3*({$plot1}.a1_tail+{$plot2}.a1_tail-abs({$plot1}.a1_tail-{$plot2}.a1_tail))/2
let a2_tail_vsd_mv = 1e3*({$plot1}.a2_tail+{$plot2}.a2_tail-abs({$plot1}.a2_tail-{$plot2}.a2_tail))/2
let a3_tail_vsd_mv = 1e3*({$plot1}.a3_tail+{$plot2}.a3_tail-abs({$plot1}.a3_tail-{$plot2}.a3_tail))/2
let a1_pair_vsd_mv = 1e3*({$plot1}.a1_pair+{$plot2}.a1_pair-abs({$plot1}.a1_pair-{$plot2}.a1_pair))/2
let a2_pair_vsd_mv = 1e3*({$plot1}.a2_pair+{$plot2}.a2_pair-abs({$plot1}.a2_pair-{$plot2}.a2_pair))/2
let a3_pair_vsd_mv = 1e3*({$plot1}.a3_pair+{$plot2}.a3_pair-abs({$plot1}.a3_pair-{$plot2}.a3_pair))/2
let aux_tail_margin_mv = 1e3*({$plot1}.aux_tail+{$plot2}.aux_tail-abs({$plot1}.aux_tail-{$plot2}.aux_tail))/2
let a3_cm_high_v = {$plot1}.a3_cm
let a3_cm_low_v = {$plot2}.a3_cm
print a1_tail_vsd_mv a2_tail_vsd_mv a3_tail_vsd_mv a1_pair_vsd_mv a2_pair_vsd_mv a3_pair_vsd_mv a3_cm_high_v a3_cm_low_v
print aux_tail_margin_mv
.endc
