trim_dac correction at the ends of the code range, referred to A1's input
Vdd vdd 0 {vdd}
Vref refs 0 0.9
Rref refs ref 10
Ibias ibias 0 5u
Vcm vcm 0 0.45
Xdut vdd 0 ref vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 outp outn trim_dac

* drive the trim pins through 1 kohm; code 32 first
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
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
let idiff_mid = i(vmp) - i(vmn)
let idiff_low = 0
let idiff_high = 0
let gm1 = 0

* drive the replica the other way too, so its own offset cancels
alter vgp dc = 0.4495
alter vgn dc = 0.4505
op
let op1.gm1 = abs(op1.unbal - (i(vrn) - i(vrp)))/2m

* code 0
alter vt5 dc = 0
op
let op1.idiff_low = i(vmp) - i(vmn)

* code 63
let x = op1.vhigh
alter vt0 dc = $&x
alter vt1 dc = $&x
alter vt2 dc = $&x
alter vt3 dc = $&x
alter vt4 dc = $&x
alter vt5 dc = $&x
op
let op1.idiff_high = i(vmp) - i(vmn)
setplot op1

* refer each end's change from code 32 to A1's input through gm1
let corr_code0_mv = 1e3*abs(idiff_low - idiff_mid)/gm1
let corr_code63_mv = 1e3*abs(idiff_high - idiff_mid)/gm1
let gm1_us = 1e6*gm1
print corr_code0_mv corr_code63_mv gm1_us
.endc
.end
