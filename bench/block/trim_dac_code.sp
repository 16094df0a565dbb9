trim_dac differential output current against code
Vdd vdd 0 {vdd}
Vref refs 0 0.9
Rref refs ref 10
Ibias ibias 0 5u
Vcm vcm 0 0.45
Xdut vdd 0 ref vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 outp outn trim_dac

* drive the trim pins through 1 kohm, set by the code loop below
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k

* load OUTP and OUTN like A1's first stage: nfet_01v8_lvt diodes at 20 uA plus the aux current
Vmp outp lp 0
Vmn outn ln 0
Ilp vdd lp 20u
Iln vdd ln 20u
XMlp lp lp 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMln ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* copy A1's input pair at 40 uA for gm1, well at VDD, gates 1 mV apart
Itr vdd csr 40u
Vgp gp 0 0.4505
Vgn gn 0 0.4495
Vrp drp 0 0.5
Vrn drn 0 0.5
XMrp drp gp csr vdd sky130_fd_pr__pfet_01v8_lvt W=475 L=6 nf=10 ad=68.875 as=82.65 pd=477.9 ps=573.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMrn drn gn csr vdd sky130_fd_pr__pfet_01v8_lvt W=475 L=6 nf=10 ad=68.875 as=82.65 pd=477.9 ps=573.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
op
let vhigh = v(vdd)
let unbal = i(vrn) - i(vrp)
let idiff = vector(64)
let itail = vector(64)
let vtrim = vector(64)
let iref = vector(64)
let code = 0
let gm1 = 0

* drive the replica the other way too, so its own offset cancels
alter vgp dc = 0.4495
alter vgn dc = 0.4505
op
let op1.gm1[0] = abs(op1.unbal - (i(vrn) - i(vrp)))/2m

* sweep the code with one operating point each, keeping the results in the first plot
while op1.code < 64
  let rest = op1.code
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let x = b0*op1.vhigh
  alter vt0 dc = $&x
  let x = b1*op1.vhigh
  alter vt1 dc = $&x
  let x = b2*op1.vhigh
  alter vt2 dc = $&x
  let x = b3*op1.vhigh
  alter vt3 dc = $&x
  let x = b4*op1.vhigh
  alter vt4 dc = $&x
  let x = b5*op1.vhigh
  alter vt5 dc = $&x
  op
  let op1.idiff[op1.code] = i(vmp) - i(vmn)
  let op1.itail[op1.code] = i(vmp) + i(vmn)
  let op1.vtrim[op1.code] = v(xdut.vtp) - v(xdut.vtn)
  let op1.iref[op1.code] = -i(vref)
  let op1.code = op1.code + 1
end
setplot op1

* take the step end to end, then DNL, INL and the code-32 error in steps
let step = (idiff[63] - idiff[0])/63
let steps = idiff[1,63] - idiff[0,62]
let dnl = steps/step - 1
let inl = (idiff - idiff[0])/step - vector(64)
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let zero_lsb = abs(idiff[32]/step)

* refer the step and the range to A1's input through gm1
let step_na = 1e9*abs(step)
let step_ratio_ppm = 1e6*abs(step)/mean(itail)
let step_in_uv = 1e6*abs(step)/gm1
let range_pos_mv = 1e3*abs(idiff[63] - idiff[32])/gm1
let range_neg_mv = 1e3*abs(idiff[0] - idiff[32])/gm1
let vtrim_step_mv = 1e3*(vtrim[63] - vtrim[0])/63
let vtrim_zero_uv = 1e6*vtrim[32]
let iref_max_ua = 1e6*vecmax(iref)
let itail_ua = 1e6*mean(itail)
let gm1_us = 1e6*gm1
print step_na dnl_max inl_max zero_lsb step_ratio_ppm step_in_uv range_pos_mv range_neg_mv
print vtrim_step_mv vtrim_zero_uv iref_max_ua itail_ua gm1_us
.endc
.end
