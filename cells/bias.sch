v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, latch start-up and five 5 uA sinks} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IB_A1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IB_A2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IB_A3}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IB_TRIM}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB_TRIM2}
T {core mirror, W=16 keeps PG near 0.4 V or more at ss, -40 C, 1.7 V} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3
W=16
L=4
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4
W=16
L=4
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=NG}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDD}
T {start-up latch: Y low at power-up, pulled high by MPY once the core conducts} 400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPY
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {weak pull-up, far below what MND sinks} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPU
W=0.42
L=10
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=X}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VDD}
T {M2, four copies of M1 for the 1:4 ratio; VR carries the core current times R1} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2A
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=PG}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2B
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VR}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2C
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VR}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2D
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {M1, W/L 2.5 puts 5 uA near weak inversion, so the sinks saturate by 0.2 V; L=8 for matching} 800 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M1
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
T {output sinks, copies of M1 at 1:1} 1000 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MO1
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=IB_A1}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MO2
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=IB_A2}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MO3
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=IB_A3}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MO4
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l49 lab=IB_TRIM}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 1620 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MO5
W=20
L=8
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l88 lab=IB_TRIM2}
C {lab_pin.sym} 1780 200 0 0 {name=l89 lab=NG}
C {lab_pin.sym} 1820 230 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l91 lab=VSS}
T {R1, 13.2 kohm sets 5 uA at 27 C. Drawn at W=1.41, a width that the layout generator draws; L=56.05 gives the value of W=2 L=80 at tt, because the head resistance differs by width} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=R1
L=56.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l53 lab=VR}
C {lab_pin.sym} 0 530 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l55 lab=VSS}
T {MS pulls PG low while X is high} 400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MS
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 380 500 0 0 {name=l57 lab=X}
C {lab_pin.sym} 420 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l59 lab=VSS}
T {MND, 0.4 of M1: discharges X once the core runs} 600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MND
W=8
L=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l60 lab=X}
C {lab_pin.sym} 580 500 0 0 {name=l61 lab=NG}
C {lab_pin.sym} 620 530 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNY
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 470 0 0 {name=l64 lab=Y}
C {lab_pin.sym} 780 500 0 0 {name=l65 lab=X}
C {lab_pin.sym} 820 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l67 lab=VSS}
T {CX and CY set the latch at power-up: X follows VDD, Y stays at VSS} 1000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l68 lab=X}
C {lab_pin.sym} 1000 530 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 1200 530 0 0 {name=l71 lab=VSS}
T {MSU helps the latch pull the core out of its zero state; the latch is what starts the core at every corner; pA once running} 1400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MSU
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 0 {name=l84 lab=PG}
C {lab_pin.sym} 1380 500 0 0 {name=l85 lab=PG}
C {lab_pin.sym} 1420 530 0 0 {name=l86 lab=NG}
C {lab_pin.sym} 1420 500 0 0 {name=l87 lab=VSS}
T {row dummies: MDN1 and MDN2 close the nfet row, MDT1 to MDT4 fill its breaks between VR and VSS sources, MDP1 and MDP2 close the mirror row} 0 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDN1
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l_mdn1a lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l_mdn1b lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l_mdn1c lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l_mdn1d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MDN2
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l_mdn2a lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l_mdn2b lab=VSS}
C {lab_pin.sym} 220 830 0 0 {name=l_mdn2c lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l_mdn2d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MDT1
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 0 {name=l_mdt1a lab=VR}
C {lab_pin.sym} 380 800 0 0 {name=l_mdt1b lab=VSS}
C {lab_pin.sym} 420 830 0 0 {name=l_mdt1c lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l_mdt1d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MDT2
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l_mdt2a lab=VR}
C {lab_pin.sym} 580 800 0 0 {name=l_mdt2b lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l_mdt2c lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l_mdt2d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MDT3
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 0 {name=l_mdt3a lab=VR}
C {lab_pin.sym} 780 800 0 0 {name=l_mdt3b lab=VSS}
C {lab_pin.sym} 820 830 0 0 {name=l_mdt3c lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l_mdt3d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MDT4
W=10
L=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l_mdt4a lab=VR}
C {lab_pin.sym} 980 800 0 0 {name=l_mdt4b lab=VSS}
C {lab_pin.sym} 1020 830 0 0 {name=l_mdt4c lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l_mdt4d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MDP1
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l_mdp1a lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l_mdp1b lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l_mdp1c lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_mdp1d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MDP2
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 0 {name=l_mdp2a lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l_mdp2b lab=VDD}
C {lab_pin.sym} 1420 830 0 0 {name=l_mdp2c lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l_mdp2d lab=VDD}
