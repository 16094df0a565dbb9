v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: complementary 6-bit R-2R ladders from REF, 1/28 attenuator, aux pair at the input common mode} 0 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=REF}
C {iopin.sym} -400 -650 0 0 {name=p13 lab=VCM}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=TRIM1}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=TRIM2}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=TRIM3}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=TRIM4}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=TRIM5}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -400 -480 0 0 {name=p12 lab=OUTN}
T {bit inverters, small: the TRIM pins are static} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MIP0 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=T0B}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MBP0 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l5 lab=T0}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=T0B}
C {lab_pin.sym} 220 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MIP1 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l9 lab=T1B}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=TRIM1}
C {lab_pin.sym} 420 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MBP1 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=T1B}
C {lab_pin.sym} 620 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MIP2 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l17 lab=T2B}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=TRIM2}
C {lab_pin.sym} 820 -430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MBP2 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=T2B}
C {lab_pin.sym} 1020 -430 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -400 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MIP3 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l25 lab=T3B}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=TRIM3}
C {lab_pin.sym} 1220 -430 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MBP3 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l29 lab=T3}
C {lab_pin.sym} 1380 -400 0 0 {name=l30 lab=T3B}
C {lab_pin.sym} 1420 -430 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MIP4 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l33 lab=T4B}
C {lab_pin.sym} 1580 -400 0 0 {name=l34 lab=TRIM4}
C {lab_pin.sym} 1620 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MBP4 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l37 lab=T4}
C {lab_pin.sym} 1780 -400 0 0 {name=l38 lab=T4B}
C {lab_pin.sym} 1820 -430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1820 -400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MIP5 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l41 lab=T5B}
C {lab_pin.sym} 1980 -400 0 0 {name=l42 lab=TRIM5}
C {lab_pin.sym} 2020 -430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 -400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MBP5 W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l45 lab=T5}
C {lab_pin.sym} 2180 -400 0 0 {name=l46 lab=T5B}
C {lab_pin.sym} 2220 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2220 -400 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l49 lab=T0B}
C {lab_pin.sym} -20 -200 0 0 {name=l50 lab=TRIM0}
C {lab_pin.sym} 20 -170 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MBN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l53 lab=T0}
C {lab_pin.sym} 180 -200 0 0 {name=l54 lab=T0B}
C {lab_pin.sym} 220 -170 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l57 lab=T1B}
C {lab_pin.sym} 380 -200 0 0 {name=l58 lab=TRIM1}
C {lab_pin.sym} 420 -170 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l61 lab=T1}
C {lab_pin.sym} 580 -200 0 0 {name=l62 lab=T1B}
C {lab_pin.sym} 620 -170 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l65 lab=T2B}
C {lab_pin.sym} 780 -200 0 0 {name=l66 lab=TRIM2}
C {lab_pin.sym} 820 -170 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l69 lab=T2}
C {lab_pin.sym} 980 -200 0 0 {name=l70 lab=T2B}
C {lab_pin.sym} 1020 -170 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l73 lab=T3B}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=TRIM3}
C {lab_pin.sym} 1220 -170 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l77 lab=T3}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 lab=T3B}
C {lab_pin.sym} 1420 -170 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l81 lab=T4B}
C {lab_pin.sym} 1580 -200 0 0 {name=l82 lab=TRIM4}
C {lab_pin.sym} 1620 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 -200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l85 lab=T4}
C {lab_pin.sym} 1780 -200 0 0 {name=l86 lab=T4B}
C {lab_pin.sym} 1820 -170 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 -200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l89 lab=T5B}
C {lab_pin.sym} 1980 -200 0 0 {name=l90 lab=TRIM5}
C {lab_pin.sym} 2020 -170 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2020 -200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MBN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l93 lab=T5}
C {lab_pin.sym} 2180 -200 0 0 {name=l94 lab=T5B}
C {lab_pin.sym} 2220 -170 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 -200 0 0 {name=l96 lab=VSS}
T {REF switches: lvt in a well at REF, 1.2 to 1.9 kohm at 0.9 V, under 0.2 % of a 2R leg} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSAP0 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l97 lab=SA0}
C {lab_pin.sym} -20 0 0 0 {name=l98 lab=T0B}
C {lab_pin.sym} 20 -30 0 0 {name=l99 lab=REF}
C {lab_pin.sym} 20 0 0 0 {name=l100 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MSBP0 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l101 lab=SB0}
C {lab_pin.sym} 180 0 0 0 {name=l102 lab=T0}
C {lab_pin.sym} 220 -30 0 0 {name=l103 lab=REF}
C {lab_pin.sym} 220 0 0 0 {name=l104 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MSAP1 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l105 lab=SA1}
C {lab_pin.sym} 380 0 0 0 {name=l106 lab=T1B}
C {lab_pin.sym} 420 -30 0 0 {name=l107 lab=REF}
C {lab_pin.sym} 420 0 0 0 {name=l108 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MSBP1 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l109 lab=SB1}
C {lab_pin.sym} 580 0 0 0 {name=l110 lab=T1}
C {lab_pin.sym} 620 -30 0 0 {name=l111 lab=REF}
C {lab_pin.sym} 620 0 0 0 {name=l112 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MSAP2 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l113 lab=SA2}
C {lab_pin.sym} 780 0 0 0 {name=l114 lab=T2B}
C {lab_pin.sym} 820 -30 0 0 {name=l115 lab=REF}
C {lab_pin.sym} 820 0 0 0 {name=l116 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MSBP2 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l117 lab=SB2}
C {lab_pin.sym} 980 0 0 0 {name=l118 lab=T2}
C {lab_pin.sym} 1020 -30 0 0 {name=l119 lab=REF}
C {lab_pin.sym} 1020 0 0 0 {name=l120 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MSAP3 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l121 lab=SA3}
C {lab_pin.sym} 1180 0 0 0 {name=l122 lab=T3B}
C {lab_pin.sym} 1220 -30 0 0 {name=l123 lab=REF}
C {lab_pin.sym} 1220 0 0 0 {name=l124 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MSBP3 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l125 lab=SB3}
C {lab_pin.sym} 1380 0 0 0 {name=l126 lab=T3}
C {lab_pin.sym} 1420 -30 0 0 {name=l127 lab=REF}
C {lab_pin.sym} 1420 0 0 0 {name=l128 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MSAP4 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l129 lab=SA4}
C {lab_pin.sym} 1580 0 0 0 {name=l130 lab=T4B}
C {lab_pin.sym} 1620 -30 0 0 {name=l131 lab=REF}
C {lab_pin.sym} 1620 0 0 0 {name=l132 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MSBP4 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l133 lab=SB4}
C {lab_pin.sym} 1780 0 0 0 {name=l134 lab=T4}
C {lab_pin.sym} 1820 -30 0 0 {name=l135 lab=REF}
C {lab_pin.sym} 1820 0 0 0 {name=l136 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MSAP5 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l137 lab=SA5}
C {lab_pin.sym} 1980 0 0 0 {name=l138 lab=T5B}
C {lab_pin.sym} 2020 -30 0 0 {name=l139 lab=REF}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MSBP5 W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l141 lab=SB5}
C {lab_pin.sym} 2180 0 0 0 {name=l142 lab=T5}
C {lab_pin.sym} 2220 -30 0 0 {name=l143 lab=REF}
C {lab_pin.sym} 2220 0 0 0 {name=l144 lab=REF}
T {always-on copies of the switches end each ladder, so every 2R leg has one} 2400 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MDB W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l145 lab=STB}
C {lab_pin.sym} 2380 0 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l147 lab=REF}
C {lab_pin.sym} 2420 0 0 0 {name=l148 lab=REF}
T {VSS switches, about 1.6 kohm, near the REF side's} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSAN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l149 lab=SA0}
C {lab_pin.sym} -20 200 0 0 {name=l150 lab=T0B}
C {lab_pin.sym} 20 230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSBN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l153 lab=SB0}
C {lab_pin.sym} 180 200 0 0 {name=l154 lab=T0}
C {lab_pin.sym} 220 230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSAN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l157 lab=SA1}
C {lab_pin.sym} 380 200 0 0 {name=l158 lab=T1B}
C {lab_pin.sym} 420 230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l161 lab=SB1}
C {lab_pin.sym} 580 200 0 0 {name=l162 lab=T1}
C {lab_pin.sym} 620 230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSAN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l165 lab=SA2}
C {lab_pin.sym} 780 200 0 0 {name=l166 lab=T2B}
C {lab_pin.sym} 820 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MSBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l169 lab=SB2}
C {lab_pin.sym} 980 200 0 0 {name=l170 lab=T2}
C {lab_pin.sym} 1020 230 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSAN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l173 lab=SA3}
C {lab_pin.sym} 1180 200 0 0 {name=l174 lab=T3B}
C {lab_pin.sym} 1220 230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MSBN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l177 lab=SB3}
C {lab_pin.sym} 1380 200 0 0 {name=l178 lab=T3}
C {lab_pin.sym} 1420 230 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MSAN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l181 lab=SA4}
C {lab_pin.sym} 1580 200 0 0 {name=l182 lab=T4B}
C {lab_pin.sym} 1620 230 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSBN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l185 lab=SB4}
C {lab_pin.sym} 1780 200 0 0 {name=l186 lab=T4}
C {lab_pin.sym} 1820 230 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MSAN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l189 lab=SA5}
C {lab_pin.sym} 1980 200 0 0 {name=l190 lab=T5B}
C {lab_pin.sym} 2020 230 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MSBN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l193 lab=SB5}
C {lab_pin.sym} 2180 200 0 0 {name=l194 lab=T5}
C {lab_pin.sym} 2220 230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MDA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l197 lab=STA}
C {lab_pin.sym} 2380 200 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 2420 230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l200 lab=VSS}
T {ladder A takes the code: unit W=0.35 L=500, about 500 kohm and 0.16 % sigma; 2R is two units. res_high_po_0p35, the width that the layout generator draws, gives the value of the plain model; each unit is drawn as four series segments of L=125, a half unit as two} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RLA0A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l201 lab=SA0}
C {lab_pin.sym} 0 530 0 0 {name=l202 lab=MA0}
C {lab_pin.sym} -20 500 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 500 0 0 {name=RLA1A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l204 lab=SA1}
C {lab_pin.sym} 300 530 0 0 {name=l205 lab=MA1}
C {lab_pin.sym} 280 500 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 500 0 0 {name=RLA2A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l207 lab=SA2}
C {lab_pin.sym} 600 530 0 0 {name=l208 lab=MA2}
C {lab_pin.sym} 580 500 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 500 0 0 {name=RLA3A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l210 lab=SA3}
C {lab_pin.sym} 900 530 0 0 {name=l211 lab=MA3}
C {lab_pin.sym} 880 500 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 500 0 0 {name=RLA4A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l213 lab=SA4}
C {lab_pin.sym} 1200 530 0 0 {name=l214 lab=MA4}
C {lab_pin.sym} 1180 500 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 500 0 0 {name=RLA5A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l216 lab=SA5}
C {lab_pin.sym} 1500 530 0 0 {name=l217 lab=MA5}
C {lab_pin.sym} 1480 500 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 500 0 0 {name=RTA1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=l219 lab=STA}
C {lab_pin.sym} 1800 530 0 0 {name=l220 lab=MTA}
C {lab_pin.sym} 1780 500 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=RLA0B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l222 lab=MA0}
C {lab_pin.sym} 0 730 0 0 {name=l223 lab=LA0}
C {lab_pin.sym} -20 700 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=RLA1B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l225 lab=MA1}
C {lab_pin.sym} 300 730 0 0 {name=l226 lab=LA1}
C {lab_pin.sym} 280 700 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 700 0 0 {name=RLA2B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l228 lab=MA2}
C {lab_pin.sym} 600 730 0 0 {name=l229 lab=LA2}
C {lab_pin.sym} 580 700 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 700 0 0 {name=RLA3B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=l231 lab=MA3}
C {lab_pin.sym} 900 730 0 0 {name=l232 lab=LA3}
C {lab_pin.sym} 880 700 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 700 0 0 {name=RLA4B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l234 lab=MA4}
C {lab_pin.sym} 1200 730 0 0 {name=l235 lab=LA4}
C {lab_pin.sym} 1180 700 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 700 0 0 {name=RLA5B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 0 {name=l237 lab=MA5}
C {lab_pin.sym} 1500 730 0 0 {name=l238 lab=LA5}
C {lab_pin.sym} 1480 700 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 700 0 0 {name=RTA2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l240 lab=MTA}
C {lab_pin.sym} 1800 730 0 0 {name=l241 lab=LA0}
C {lab_pin.sym} 1780 700 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RSA0 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l243 lab=LA0}
C {lab_pin.sym} 0 930 0 0 {name=l244 lab=LA1}
C {lab_pin.sym} -20 900 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=RSA1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l246 lab=LA1}
C {lab_pin.sym} 300 930 0 0 {name=l247 lab=LA2}
C {lab_pin.sym} 280 900 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 900 0 0 {name=RSA2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l249 lab=LA2}
C {lab_pin.sym} 600 930 0 0 {name=l250 lab=LA3}
C {lab_pin.sym} 580 900 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 900 0 0 {name=RSA3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 0 {name=l252 lab=LA3}
C {lab_pin.sym} 900 930 0 0 {name=l253 lab=LA4}
C {lab_pin.sym} 880 900 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=RSA4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l255 lab=LA4}
C {lab_pin.sym} 1200 930 0 0 {name=l256 lab=LA5}
C {lab_pin.sym} 1180 900 0 0 {name=l257 lab=VSS}
T {ladder B takes the complement and ends at REF, so LA5 + LB5 = REF for every code} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=RLB0A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l258 lab=SB0}
C {lab_pin.sym} 0 1130 0 0 {name=l259 lab=MB0}
C {lab_pin.sym} -20 1100 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1100 0 0 {name=RLB1A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1070 0 0 {name=l261 lab=SB1}
C {lab_pin.sym} 300 1130 0 0 {name=l262 lab=MB1}
C {lab_pin.sym} 280 1100 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1100 0 0 {name=RLB2A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l264 lab=SB2}
C {lab_pin.sym} 600 1130 0 0 {name=l265 lab=MB2}
C {lab_pin.sym} 580 1100 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1100 0 0 {name=RLB3A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1070 0 0 {name=l267 lab=SB3}
C {lab_pin.sym} 900 1130 0 0 {name=l268 lab=MB3}
C {lab_pin.sym} 880 1100 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1100 0 0 {name=RLB4A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l270 lab=SB4}
C {lab_pin.sym} 1200 1130 0 0 {name=l271 lab=MB4}
C {lab_pin.sym} 1180 1100 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1100 0 0 {name=RLB5A L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1070 0 0 {name=l273 lab=SB5}
C {lab_pin.sym} 1500 1130 0 0 {name=l274 lab=MB5}
C {lab_pin.sym} 1480 1100 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1100 0 0 {name=RTB1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l276 lab=STB}
C {lab_pin.sym} 1800 1130 0 0 {name=l277 lab=MTB}
C {lab_pin.sym} 1780 1100 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RLB0B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l279 lab=MB0}
C {lab_pin.sym} 0 1330 0 0 {name=l280 lab=LB0}
C {lab_pin.sym} -20 1300 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1300 0 0 {name=RLB1B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1270 0 0 {name=l282 lab=MB1}
C {lab_pin.sym} 300 1330 0 0 {name=l283 lab=LB1}
C {lab_pin.sym} 280 1300 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1300 0 0 {name=RLB2B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 0 {name=l285 lab=MB2}
C {lab_pin.sym} 600 1330 0 0 {name=l286 lab=LB2}
C {lab_pin.sym} 580 1300 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1300 0 0 {name=RLB3B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1270 0 0 {name=l288 lab=MB3}
C {lab_pin.sym} 900 1330 0 0 {name=l289 lab=LB3}
C {lab_pin.sym} 880 1300 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1300 0 0 {name=RLB4B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l291 lab=MB4}
C {lab_pin.sym} 1200 1330 0 0 {name=l292 lab=LB4}
C {lab_pin.sym} 1180 1300 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1300 0 0 {name=RLB5B L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l294 lab=MB5}
C {lab_pin.sym} 1500 1330 0 0 {name=l295 lab=LB5}
C {lab_pin.sym} 1480 1300 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1300 0 0 {name=RTB2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l297 lab=MTB}
C {lab_pin.sym} 1800 1330 0 0 {name=l298 lab=LB0}
C {lab_pin.sym} 1780 1300 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=RSB0 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l300 lab=LB0}
C {lab_pin.sym} 0 1530 0 0 {name=l301 lab=LB1}
C {lab_pin.sym} -20 1500 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1500 0 0 {name=RSB1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l303 lab=LB1}
C {lab_pin.sym} 300 1530 0 0 {name=l304 lab=LB2}
C {lab_pin.sym} 280 1500 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1500 0 0 {name=RSB2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l306 lab=LB2}
C {lab_pin.sym} 600 1530 0 0 {name=l307 lab=LB3}
C {lab_pin.sym} 580 1500 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1500 0 0 {name=RSB3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 0 {name=l309 lab=LB3}
C {lab_pin.sym} 900 1530 0 0 {name=l310 lab=LB4}
C {lab_pin.sym} 880 1500 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1500 0 0 {name=RSB4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l312 lab=LB4}
C {lab_pin.sym} 1200 1530 0 0 {name=l313 lab=LB5}
C {lab_pin.sym} 1180 1500 0 0 {name=l314 lab=VSS}
T {attenuator: 1.25 u from each ladder and u/6 across the gates takes 1/28 of LA5 - LB5, 1.0 mV a code, 80 kohm at the gates} 0 1600 0 0 0.2 0.2 {}
T {the gate resistors are split in halves, and their mid point is VCM, A1's own input, so the aux gates sit at A1's gate voltage} 0 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1700 0 0 {name=RAP0 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l315 lab=LA5}
C {lab_pin.sym} 0 1730 0 0 {name=l316 lab=XA}
C {lab_pin.sym} -20 1700 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1700 0 0 {name=RAP1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1670 0 0 {name=l318 lab=XA}
C {lab_pin.sym} 200 1730 0 0 {name=l319 lab=VTP}
C {lab_pin.sym} 180 1700 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1700 0 0 {name=RAP2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1670 0 0 {name=l321 lab=XA}
C {lab_pin.sym} 400 1730 0 0 {name=l322 lab=VTP}
C {lab_pin.sym} 380 1700 0 0 {name=l323 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1700 0 0 {name=RAP3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=l324 lab=XA}
C {lab_pin.sym} 600 1730 0 0 {name=l325 lab=VTP}
C {lab_pin.sym} 580 1700 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1700 0 0 {name=RAP4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1670 0 0 {name=l327 lab=XA}
C {lab_pin.sym} 800 1730 0 0 {name=l328 lab=VTP}
C {lab_pin.sym} 780 1700 0 0 {name=l329 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1700 0 0 {name=RAN0 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l330 lab=LB5}
C {lab_pin.sym} 1000 1730 0 0 {name=l331 lab=XB}
C {lab_pin.sym} 980 1700 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1700 0 0 {name=RAN1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l333 lab=XB}
C {lab_pin.sym} 1200 1730 0 0 {name=l334 lab=VTN}
C {lab_pin.sym} 1180 1700 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1700 0 0 {name=RAN2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l336 lab=XB}
C {lab_pin.sym} 1400 1730 0 0 {name=l337 lab=VTN}
C {lab_pin.sym} 1380 1700 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1700 0 0 {name=RAN3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1670 0 0 {name=l339 lab=XB}
C {lab_pin.sym} 1600 1730 0 0 {name=l340 lab=VTN}
C {lab_pin.sym} 1580 1700 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1700 0 0 {name=RAN4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l342 lab=XB}
C {lab_pin.sym} 1800 1730 0 0 {name=l343 lab=VTN}
C {lab_pin.sym} 1780 1700 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1900 0 0 {name=RPN1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l345 lab=VTP}
C {lab_pin.sym} 0 1930 0 0 {name=l346 lab=VCM}
C {lab_pin.sym} -20 1900 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1900 0 0 {name=RPM1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1870 0 0 {name=l1001 lab=VCM}
C {lab_pin.sym} 100 1930 0 0 {name=l1002 lab=VTN}
C {lab_pin.sym} 80 1900 0 0 {name=l1003 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1900 0 0 {name=RPN2 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1870 0 0 {name=l348 lab=VTP}
C {lab_pin.sym} 200 1930 0 0 {name=l349 lab=VCM}
C {lab_pin.sym} 180 1900 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1900 0 0 {name=RPM2 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1870 0 0 {name=l1004 lab=VCM}
C {lab_pin.sym} 300 1930 0 0 {name=l1005 lab=VTN}
C {lab_pin.sym} 280 1900 0 0 {name=l1006 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1900 0 0 {name=RPN3 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1870 0 0 {name=l351 lab=VTP}
C {lab_pin.sym} 400 1930 0 0 {name=l352 lab=VCM}
C {lab_pin.sym} 380 1900 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1900 0 0 {name=RPM3 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1870 0 0 {name=l1007 lab=VCM}
C {lab_pin.sym} 500 1930 0 0 {name=l1008 lab=VTN}
C {lab_pin.sym} 480 1900 0 0 {name=l1009 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1900 0 0 {name=RPN4 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1870 0 0 {name=l354 lab=VTP}
C {lab_pin.sym} 600 1930 0 0 {name=l355 lab=VCM}
C {lab_pin.sym} 580 1900 0 0 {name=l356 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1900 0 0 {name=RPM4 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1870 0 0 {name=l1010 lab=VCM}
C {lab_pin.sym} 700 1930 0 0 {name=l1011 lab=VTN}
C {lab_pin.sym} 680 1900 0 0 {name=l1012 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1900 0 0 {name=RPN5 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1870 0 0 {name=l357 lab=VTP}
C {lab_pin.sym} 800 1930 0 0 {name=l358 lab=VCM}
C {lab_pin.sym} 780 1900 0 0 {name=l359 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1900 0 0 {name=RPM5 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1870 0 0 {name=l1013 lab=VCM}
C {lab_pin.sym} 900 1930 0 0 {name=l1014 lab=VTN}
C {lab_pin.sym} 880 1900 0 0 {name=l1015 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1900 0 0 {name=RPN6 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l360 lab=VTP}
C {lab_pin.sym} 1000 1930 0 0 {name=l361 lab=VCM}
C {lab_pin.sym} 980 1900 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1900 0 0 {name=RPM6 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1870 0 0 {name=l1016 lab=VCM}
C {lab_pin.sym} 1100 1930 0 0 {name=l1017 lab=VTN}
C {lab_pin.sym} 1080 1900 0 0 {name=l1018 lab=VSS}
T {aux pair: A1's input device over 10 at its L, so at its current density, well at VDD like A1's} 0 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MAP W=47.5 L=6 nf=4 mult=1 ad=6.8875 pd=48.66 as=10.33125 ps=72.99 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l363 lab=OUTP}
C {lab_pin.sym} -20 2200 0 0 {name=l364 lab=VTP}
C {lab_pin.sym} 20 2170 0 0 {name=l365 lab=CS}
C {lab_pin.sym} 20 2200 0 0 {name=l366 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MAN W=47.5 L=6 nf=4 mult=1 ad=6.8875 pd=48.66 as=10.33125 ps=72.99 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l367 lab=OUTN}
C {lab_pin.sym} 180 2200 0 0 {name=l368 lab=VTN}
C {lab_pin.sym} 220 2170 0 0 {name=l369 lab=CS}
C {lab_pin.sym} 220 2200 0 0 {name=l370 lab=VDD}
T {tail: A1's tail over 10 with A1's devices, lengths and cascode, so that its current follows A1's as CS follows A1's TAIL} 400 2100 0 0 0.2 0.2 {}
T {reference: A1's own at IBIAS, 5 uA} 1200 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=MT W=80 L=2 nf=4 mult=1 ad=11.6 pd=81.16 as=17.4 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2230 0 0 {name=l2001a lab=XT}
C {lab_pin.sym} 380 2200 0 0 {name=l2001b lab=PB}
C {lab_pin.sym} 420 2170 0 0 {name=l2001c lab=VDD}
C {lab_pin.sym} 420 2200 0 0 {name=l2001d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2350 0 0 {name=MTC W=160 L=4 nf=8 mult=1 ad=23.2 pd=162.32 as=29 ps=202.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2380 0 0 {name=l2002a lab=CS}
C {lab_pin.sym} 380 2350 0 0 {name=l2002b lab=IBIAS}
C {lab_pin.sym} 420 2320 0 0 {name=l2002c lab=XT}
C {lab_pin.sym} 420 2350 0 0 {name=l2002d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MB W=100 L=2 nf=5 mult=1 ad=17.4 pd=121.74 as=17.4 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l2003a lab=XD}
C {lab_pin.sym} 1180 2200 0 0 {name=l2003b lab=PB}
C {lab_pin.sym} 1220 2170 0 0 {name=l2003c lab=VDD}
C {lab_pin.sym} 1220 2200 0 0 {name=l2003d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2350 0 0 {name=MBC W=200 L=4 nf=10 mult=1 ad=29 pd=202.9 as=34.8 ps=243.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2380 0 0 {name=l2004a lab=PB}
C {lab_pin.sym} 1180 2350 0 0 {name=l2004b lab=IBIAS}
C {lab_pin.sym} 1220 2320 0 0 {name=l2004c lab=XD}
C {lab_pin.sym} 1220 2350 0 0 {name=l2004d lab=VDD}
T {cascode bias: A1's two units and an eighth more, which gives MT at high resistors and MTC at low resistors the same margin at ss, -40 C} 2200 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 2200 0 0 {name=RC1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2170 0 0 {name=l2005a lab=PB}
C {lab_pin.sym} 2200 2230 0 0 {name=l2005b lab=RC}
C {lab_pin.sym} 2180 2200 0 0 {name=l2005c lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 2200 0 0 {name=RC2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2170 0 0 {name=l2006a lab=RC}
C {lab_pin.sym} 2400 2230 0 0 {name=l2006b lab=RCH}
C {lab_pin.sym} 2380 2200 0 0 {name=l2006c lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2600 2200 0 0 {name=RC3 L=18 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 2170 0 0 {name=l2007a lab=RCH}
C {lab_pin.sym} 2600 2230 0 0 {name=l2007b lab=IBIAS}
C {lab_pin.sym} 2580 2200 0 0 {name=l2007c lab=VSS}
T {dummies: MDX1 and MDX2 close the aux pair row, RDM1 to RDM4 close the resistor row} 0 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=MDX1 W=11.875 L=6 nf=1 mult=1 ad=3.44375 pd=24.33 as=3.44375 ps=24.33 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l_mdx1a lab=CS}
C {lab_pin.sym} -20 2500 0 0 {name=l_mdx1b lab=CS}
C {lab_pin.sym} 20 2470 0 0 {name=l_mdx1c lab=CS}
C {lab_pin.sym} 20 2500 0 0 {name=l_mdx1d lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2500 0 0 {name=MDX2 W=11.875 L=6 nf=1 mult=1 ad=3.44375 pd=24.33 as=3.44375 ps=24.33 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l_mdx2a lab=CS}
C {lab_pin.sym} 180 2500 0 0 {name=l_mdx2b lab=CS}
C {lab_pin.sym} 220 2470 0 0 {name=l_mdx2c lab=CS}
C {lab_pin.sym} 220 2500 0 0 {name=l_mdx2d lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2500 0 0 {name=RDM1 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l_rdm1a lab=VSS}
C {lab_pin.sym} 400 2530 0 0 {name=l_rdm1b lab=VSS}
C {lab_pin.sym} 380 2500 0 0 {name=l_rdm1c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2500 0 0 {name=RDM2 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2470 0 0 {name=l_rdm2a lab=VSS}
C {lab_pin.sym} 600 2530 0 0 {name=l_rdm2b lab=VSS}
C {lab_pin.sym} 580 2500 0 0 {name=l_rdm2c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2500 0 0 {name=RDM3 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2470 0 0 {name=l_rdm3a lab=VSS}
C {lab_pin.sym} 800 2530 0 0 {name=l_rdm3b lab=VSS}
C {lab_pin.sym} 780 2500 0 0 {name=l_rdm3c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2500 0 0 {name=RDM4 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2470 0 0 {name=l_rdm4a lab=VSS}
C {lab_pin.sym} 1000 2530 0 0 {name=l_rdm4b lab=VSS}
C {lab_pin.sym} 980 2500 0 0 {name=l_rdm4c lab=VSS}
