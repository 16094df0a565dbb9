* single-device gate voltages at 20 uA, for the headroom of the input pairs and loads

* supply of the wells
Vdd vdd 0 {vdd}

* diode-connected devices, each fed 20 uA, bulk at source
Ip1 gp1 0 20u
XMP1 gp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 mult=1
Ip2 gp2 0 20u
XMP2 gp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 mult=1
In1 vdd gn1 20u
XMN1 gn1 gn1 0 0 sky130_fd_pr__nfet_01v8 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1
In2 vdd gn2 20u
XMN2 gn2 gn2 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1

.control
set num_threads=1
op
let vsg_pfet = v(vdd)-v(gp1)
let vsg_pfet_lvt = v(vdd)-v(gp2)
let vgs_nfet = v(gn1)
let vgs_nfet_lvt = v(gn2)
print vsg_pfet vsg_pfet_lvt vgs_nfet vgs_nfet_lvt
.endc
.end
