trim_dac noise at code 32, referred to A1's input
Vdd vdd 0 {vdd}
Vref refs 0 dc 0.9 ac 1
Rref refs ref 10
Ibias ibias 0 5u
Vcm vcm 0 0.45
Xdut vdd 0 ref vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 outp outn trim_dac

* set code 32 through 1 kohm
Vhigh high 0 {vdd}
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 0 trim2 1k
Rt3 0 trim3 1k
Rt4 0 trim4 1k
Rt5 high trim5 1k

* load OUTP and OUTN like A1's first stage
Vmp outp lp 0
Vmn outn ln 0
Ilp vdd lp 20u
Iln vdd ln 20u
XMlp lp lp 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMln ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* turn the differential output current into a voltage, 1 V per A
Hp hp 0 vmp 1
Hd hd hp vmn -1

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
let unbal = i(vrn) - i(vrp)

* drive the replica the other way too, so its own offset cancels
alter vgp dc = 0.4495
alter vgn dc = 0.4505
op
let gm1 = abs(op1.unbal - (i(vrn) - i(vrp)))/2m

* integrate the output current noise from 0.1 Hz to 1 kHz and refer it through gm1
noise v(hd) vref dec 20 0.1 1k
let vn_uvrms = 1e6*onoise_total/op2.gm1

* read the densities at 1 Hz and 1 kHz from the spectrum plot
setplot previous
let vn_1hz_nv = 1e9*onoise_spectrum[20]/op2.gm1
let vn_1k_nv = 1e9*onoise_spectrum[80]/op2.gm1
print vn_1hz_nv vn_1k_nv
setplot next
print vn_uvrms
.endc
.end
