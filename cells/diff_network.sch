v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {diff_network: R3 = 4 u, R4 = 16 u on each side, 40 units (typed out by networks.py)} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN1}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=IN2}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=NEG}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=POS}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=REF}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RD1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 0 0 0 {name=R3A1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l4 lab=IN2}
C {lab_pin.sym} 80 30 0 0 {name=l5 lab=n3a_1}
C {lab_pin.sym} 60 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 0 0 0 {name=R3A2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l7 lab=n3a_1}
C {lab_pin.sym} 160 30 0 0 {name=l8 lab=n3a_2}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 0 0 0 {name=R3A3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l10 lab=n3a_2}
C {lab_pin.sym} 240 30 0 0 {name=l11 lab=n3a_3}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 0 0 0 {name=R3A4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n3a_3}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=NEG}
C {lab_pin.sym} 300 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=R4A1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=NEG}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=n4a_1}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 0 0 0 {name=R4A2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l19 lab=n4a_1}
C {lab_pin.sym} 480 30 0 0 {name=l20 lab=n4a_2}
C {lab_pin.sym} 460 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 560 0 0 0 {name=R4A3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 0 {name=l22 lab=n4a_2}
C {lab_pin.sym} 560 30 0 0 {name=l23 lab=n4a_3}
C {lab_pin.sym} 540 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 0 0 0 {name=R4A4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l25 lab=n4a_3}
C {lab_pin.sym} 640 30 0 0 {name=l26 lab=n4a_4}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 0 0 0 {name=R4A5 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l28 lab=n4a_4}
C {lab_pin.sym} 720 30 0 0 {name=l29 lab=n4a_5}
C {lab_pin.sym} 700 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 0 0 0 {name=R4A6 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=n4a_5}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=n4a_6}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 880 0 0 0 {name=R4A7 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l34 lab=n4a_6}
C {lab_pin.sym} 880 30 0 0 {name=l35 lab=n4a_7}
C {lab_pin.sym} 860 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 0 0 0 {name=R4A8 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l37 lab=n4a_7}
C {lab_pin.sym} 960 30 0 0 {name=l38 lab=n4a_8}
C {lab_pin.sym} 940 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1040 0 0 0 {name=R4A9 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l40 lab=n4a_8}
C {lab_pin.sym} 1040 30 0 0 {name=l41 lab=n4a_9}
C {lab_pin.sym} 1020 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 0 0 0 {name=R4A10 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l43 lab=n4a_9}
C {lab_pin.sym} 1120 30 0 0 {name=l44 lab=n4a_10}
C {lab_pin.sym} 1100 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R4A11 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l46 lab=n4a_10}
C {lab_pin.sym} 1200 30 0 0 {name=l47 lab=n4a_11}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 0 0 0 {name=R4A12 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l49 lab=n4a_11}
C {lab_pin.sym} 1280 30 0 0 {name=l50 lab=n4a_12}
C {lab_pin.sym} 1260 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1360 0 0 0 {name=R4A13 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l52 lab=n4a_12}
C {lab_pin.sym} 1360 30 0 0 {name=l53 lab=n4a_13}
C {lab_pin.sym} 1340 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 0 0 0 {name=R4A14 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l55 lab=n4a_13}
C {lab_pin.sym} 1440 30 0 0 {name=l56 lab=n4a_14}
C {lab_pin.sym} 1420 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1520 0 0 0 {name=R4A15 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l58 lab=n4a_14}
C {lab_pin.sym} 1520 30 0 0 {name=l59 lab=n4a_15}
C {lab_pin.sym} 1500 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 0 0 0 {name=R4A16 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l61 lab=n4a_15}
C {lab_pin.sym} 1600 30 0 0 {name=l62 lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 0 0 0 {name=R3B1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l64 lab=IN1}
C {lab_pin.sym} 1680 30 0 0 {name=l65 lab=n3b_1}
C {lab_pin.sym} 1660 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1760 0 0 0 {name=R3B2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l67 lab=n3b_1}
C {lab_pin.sym} 1760 30 0 0 {name=l68 lab=n3b_2}
C {lab_pin.sym} 1740 0 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1840 0 0 0 {name=R3B3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l70 lab=n3b_2}
C {lab_pin.sym} 1840 30 0 0 {name=l71 lab=n3b_3}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 0 0 0 {name=R3B4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l73 lab=n3b_3}
C {lab_pin.sym} 1920 30 0 0 {name=l74 lab=POS}
C {lab_pin.sym} 1900 0 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 0 0 0 {name=R4B1 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l76 lab=POS}
C {lab_pin.sym} 2000 30 0 0 {name=l77 lab=n4b_1}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2080 0 0 0 {name=R4B2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l79 lab=n4b_1}
C {lab_pin.sym} 2080 30 0 0 {name=l80 lab=n4b_2}
C {lab_pin.sym} 2060 0 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 0 0 0 {name=R4B3 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l82 lab=n4b_2}
C {lab_pin.sym} 2160 30 0 0 {name=l83 lab=n4b_3}
C {lab_pin.sym} 2140 0 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2240 0 0 0 {name=R4B4 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l85 lab=n4b_3}
C {lab_pin.sym} 2240 30 0 0 {name=l86 lab=n4b_4}
C {lab_pin.sym} 2220 0 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2320 0 0 0 {name=R4B5 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -30 0 0 {name=l88 lab=n4b_4}
C {lab_pin.sym} 2320 30 0 0 {name=l89 lab=n4b_5}
C {lab_pin.sym} 2300 0 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 0 0 0 {name=R4B6 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l91 lab=n4b_5}
C {lab_pin.sym} 2400 30 0 0 {name=l92 lab=n4b_6}
C {lab_pin.sym} 2380 0 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2480 0 0 0 {name=R4B7 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -30 0 0 {name=l94 lab=n4b_6}
C {lab_pin.sym} 2480 30 0 0 {name=l95 lab=n4b_7}
C {lab_pin.sym} 2460 0 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2560 0 0 0 {name=R4B8 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l97 lab=n4b_7}
C {lab_pin.sym} 2560 30 0 0 {name=l98 lab=n4b_8}
C {lab_pin.sym} 2540 0 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2640 0 0 0 {name=R4B9 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 -30 0 0 {name=l100 lab=n4b_8}
C {lab_pin.sym} 2640 30 0 0 {name=l101 lab=n4b_9}
C {lab_pin.sym} 2620 0 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2720 0 0 0 {name=R4B10 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l103 lab=n4b_9}
C {lab_pin.sym} 2720 30 0 0 {name=l104 lab=n4b_10}
C {lab_pin.sym} 2700 0 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 0 0 0 {name=R4B11 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l106 lab=n4b_10}
C {lab_pin.sym} 2800 30 0 0 {name=l107 lab=n4b_11}
C {lab_pin.sym} 2780 0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 0 0 0 {name=R4B12 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l109 lab=n4b_11}
C {lab_pin.sym} 2880 30 0 0 {name=l110 lab=n4b_12}
C {lab_pin.sym} 2860 0 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 2960 0 0 0 {name=R4B13 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2960 -30 0 0 {name=l112 lab=n4b_12}
C {lab_pin.sym} 2960 30 0 0 {name=l113 lab=n4b_13}
C {lab_pin.sym} 2940 0 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3040 0 0 0 {name=R4B14 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 -30 0 0 {name=l115 lab=n4b_13}
C {lab_pin.sym} 3040 30 0 0 {name=l116 lab=n4b_14}
C {lab_pin.sym} 3020 0 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3120 0 0 0 {name=R4B15 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l118 lab=n4b_14}
C {lab_pin.sym} 3120 30 0 0 {name=l119 lab=n4b_15}
C {lab_pin.sym} 3100 0 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3200 0 0 0 {name=R4B16 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l121 lab=n4b_15}
C {lab_pin.sym} 3200 30 0 0 {name=l122 lab=REF}
C {lab_pin.sym} 3180 0 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 3280 0 0 0 {name=RD2 L=143 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -30 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 3280 30 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 3260 0 0 0 {name=l126 lab=VSS}
