v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp_in: two-stage Miller input amplifier} 0 -500 0 0 0.4 0.4 {}
T {The input pair sits in an n-well tied to VDD. The body effect raises its Vsg at low common mode, which keeps M1 and M2 saturated at ff, 125 C, vcm 0.4 V and holds the first-stage gain and CMRR there.} 0 -440 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -120 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -600 -80 0 0 {name=p7 lab=TRIMP}
C {iopin.sym} -600 -60 0 0 {name=p8 lab=TRIMN}
T {5 uA reference, W/L 50 for a low Vdsat} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB W=100 L=2 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {cascode replica, gives MB the Vds of MT} 340 -90 0 0 0.15 0.15 {}
T {100 um fingers, the height of the layout row} 340 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MBC W=200 L=4 nf=2 mult=1 ad=29 as=58 pd=200.58 ps=401.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=XB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {tail, 8 units for 40 uA} 740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MT W=800 L=2 nf=8 mult=1 ad=116 as=145 pd=802.32 ps=1002.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=T1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {tail cascode, L=4 keeps the tail flat over vcm} 1140 -90 0 0 0.15 0.15 {}
T {100 um fingers, drawn as four 4-finger cells for tap distance} 1140 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MTC W=1600 L=4 nf=16 mult=1 ad=232 as=348 pd=1604.64 ps=2406.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=T1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {second-stage source, 6 units for 30 uA} 1540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M7 W=600 L=2 nf=6 mult=1 ad=87 as=116 pd=601.74 ps=802.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=T7}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {cascode, source far above the R2 and R3 load} 1940 -90 0 0 0.15 0.15 {}
T {100 um fingers, drawn as two 6-finger cells for tap distance} 1940 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M7C W=1200 L=4 nf=12 mult=1 ad=174 as=232 pd=1203.48 ps=1604.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=T7}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {half unit, 2.5 uA for the load cascode bias} 2340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MCB W=50 L=2 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=XCB}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
T {half-unit cascode} 2740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MCBC W=100 L=4 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=VCN}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=XCB}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
T {input pair from the flicker sizing: W L 2850 um2 for 0.29 mV offset sigma, L=6 the shortest with gm/gds 296 at ff} -60 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 W=475 L=6 nf=10 mult=1 ad=68.875 as=82.65 pd=477.9 ps=573.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=TRIMP}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
T {matched to M1} 340 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M2 W=475 L=6 nf=10 mult=1 ad=68.875 as=82.65 pd=477.9 ps=573.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l37 lab=TRIMN}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 420 470 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=VDD}
T {end dummies of the quad rows, gates off at VDD} 740 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MDP W=95 L=6 nf=2 mult=1 ad=13.775 as=13.775 pd=95.58 ps=95.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l115 lab=TRIMP}
C {lab_pin.sym} 780 500 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 820 470 0 0 {name=l117 lab=TRIMP}
C {lab_pin.sym} 820 500 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MDN W=95 L=6 nf=2 mult=1 ad=13.775 as=13.775 pd=95.58 ps=95.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l119 lab=TRIMN}
C {lab_pin.sym} 1180 500 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1220 470 0 0 {name=l121 lab=TRIMN}
C {lab_pin.sym} 1220 500 0 0 {name=l122 lab=VDD}
T {mirror load from the flicker sizing: W L 760 um2 for its 0.15 mV offset share, L=2 for the highest mirror pole} -60 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M3 W=380 L=2 nf=8 mult=1 ad=55.1 as=68.875 pd=382.32 ps=477.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l41 lab=D3}
C {lab_pin.sym} -20 1000 0 0 {name=l42 lab=TRIMN}
C {lab_pin.sym} 20 1030 0 0 {name=l43 lab=S3}
C {lab_pin.sym} 20 1000 0 0 {name=l44 lab=VSS}
T {matched to M3} 340 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=M4 W=380 L=2 nf=8 mult=1 ad=55.1 as=68.875 pd=382.32 ps=477.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l45 lab=D4}
C {lab_pin.sym} 380 1000 0 0 {name=l46 lab=TRIMN}
C {lab_pin.sym} 420 1030 0 0 {name=l47 lab=S4}
C {lab_pin.sym} 420 1000 0 0 {name=l48 lab=VSS}
T {load cascodes, set first-stage gain and equal M3, M4 drains} 740 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=M3C W=100 L=1 nf=2 mult=1 ad=14.5 as=29 pd=100.58 ps=201.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l49 lab=TRIMN}
C {lab_pin.sym} 780 1000 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 820 1030 0 0 {name=l51 lab=D3}
C {lab_pin.sym} 820 1000 0 0 {name=l52 lab=VSS}
T {matched to M3C} 1140 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M4C W=100 L=1 nf=2 mult=1 ad=14.5 as=29 pd=100.58 ps=201.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l53 lab=TRIMP}
C {lab_pin.sym} 1180 1000 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 1220 1030 0 0 {name=l55 lab=D4}
C {lab_pin.sym} 1220 1000 0 0 {name=l56 lab=VSS}
T {M3C at 1/8 width for 2.5 uA, same density} 1540 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MCBD W=12.5 L=1 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 1580 1000 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1620 1030 0 0 {name=l59 lab=SCB}
C {lab_pin.sym} 1620 1000 0 0 {name=l60 lab=VSS}
T {second stage, Vgs close to the M3 diode voltage} 1940 910 0 0 0.15 0.15 {}
T {20 um fingers, to fit below the bias resistor string} 1940 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=M6 W=160 L=4 nf=8 mult=1 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1980 1000 0 0 {name=l62 lab=TRIMP}
C {lab_pin.sym} 2020 1030 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l64 lab=VSS}
T {end dummies of the load row, gates off at VSS} 2340 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MDL W=95 L=2 nf=2 mult=1 ad=13.775 as=13.775 pd=95.58 ps=95.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l123 lab=S3}
C {lab_pin.sym} 2380 1000 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 2420 1030 0 0 {name=l125 lab=S3}
C {lab_pin.sym} 2420 1000 0 0 {name=l126 lab=VSS}
T {gates off at VSS where M3 and M4 units meet in the load row} 2740 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1000 0 0 {name=MDS W=190 L=2 nf=4 mult=1 ad=27.55 as=27.55 pd=191.16 ps=191.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l127 lab=S3}
C {lab_pin.sym} 2780 1000 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2820 1030 0 0 {name=l129 lab=S4}
C {lab_pin.sym} 2820 1000 0 0 {name=l130 lab=VSS}
T {4.9 kohm from the flicker sizing: the largest drop that leaves M4 and M4C room at ff, the widest drawn res_high_po for matching} -60 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1500 0 0 {name=R3 L=86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l65 lab=S3}
C {lab_pin.sym} 0 1530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l67 lab=VSS}
T {matched to R3} 340 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1500 0 0 {name=R4 L=86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l68 lab=S4}
C {lab_pin.sym} 400 1530 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 380 1500 0 0 {name=l70 lab=VSS}
T {two units, 0.16 V below PB for the pfet cascodes} 740 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 1500 0 0 {name=RCT1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 800 1530 0 0 {name=l72 lab=RCTM}
C {lab_pin.sym} 780 1500 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 1500 0 0 {name=RCT2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l74 lab=RCTM}
C {lab_pin.sym} 1200 1530 0 0 {name=l75 lab=IBIAS}
C {lab_pin.sym} 1180 1500 0 0 {name=l76 lab=VSS}
T {nulling resistor, 3 kohm} 1540 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1500 0 0 {name=RZ L=25 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l77 lab=TRIMP}
C {lab_pin.sym} 1600 1530 0 0 {name=l78 lab=CZ}
C {lab_pin.sym} 1580 1500 0 0 {name=l79 lab=VSS}
T {five units, 82 kohm: M4 and M4C each keep 0.13 V or more at ff, 125 C} -60 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 2000 0 0 {name=RCB1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l80 lab=SCB}
C {lab_pin.sym} 0 2030 0 0 {name=l81 lab=RB1}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 2000 0 0 {name=RCB2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l83 lab=RB1}
C {lab_pin.sym} 400 2030 0 0 {name=l84 lab=RB2}
C {lab_pin.sym} 380 2000 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 2000 0 0 {name=RCB3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l86 lab=RB2}
C {lab_pin.sym} 800 2030 0 0 {name=l87 lab=RB3}
C {lab_pin.sym} 780 2000 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 2000 0 0 {name=RCB4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l89 lab=RB3}
C {lab_pin.sym} 1200 2030 0 0 {name=l90 lab=RB4}
C {lab_pin.sym} 1180 2000 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 2000 0 0 {name=RCB5 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l92 lab=RB4}
C {lab_pin.sym} 1600 2030 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l94 lab=VSS}
T {Miller capacitor, 10 units, about 18 pF for a GBW near 2 MHz} -60 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CC0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l95 lab=CZ}
C {lab_pin.sym} 0 2530 0 0 {name=l96 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2500 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2470 0 0 {name=l97 lab=CZ}
C {lab_pin.sym} 400 2530 0 0 {name=l98 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2500 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2470 0 0 {name=l99 lab=CZ}
C {lab_pin.sym} 800 2530 0 0 {name=l100 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2500 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l101 lab=CZ}
C {lab_pin.sym} 1200 2530 0 0 {name=l102 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2500 0 0 {name=CC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2470 0 0 {name=l103 lab=CZ}
C {lab_pin.sym} 1600 2530 0 0 {name=l104 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2500 0 0 {name=CC5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2470 0 0 {name=l105 lab=CZ}
C {lab_pin.sym} 2000 2530 0 0 {name=l106 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2500 0 0 {name=CC6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2470 0 0 {name=l107 lab=CZ}
C {lab_pin.sym} 2400 2530 0 0 {name=l108 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2500 0 0 {name=CC7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 2470 0 0 {name=l109 lab=CZ}
C {lab_pin.sym} 2800 2530 0 0 {name=l110 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2500 0 0 {name=CC8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 2470 0 0 {name=l111 lab=CZ}
C {lab_pin.sym} 3200 2530 0 0 {name=l112 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2500 0 0 {name=CC9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 2470 0 0 {name=l113 lab=CZ}
C {lab_pin.sym} 3600 2530 0 0 {name=l114 lab=OUT}
